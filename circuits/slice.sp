.subckt slice wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n
+ cs0 cs0_n cs1 cs1_n we_en d sae sa_out sa_out_n vdd vdda vss
xcol0 bl0 blb0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n vdd vdda vss column
xcol1 bl1 blb1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n vdd vdda vss column
xmux bl0 blb0 bl1 blb1 cs0 cs0_n cs1 cs1_n pre_n dl dl_n vdd vss colmux

* WIRE LOADS
xwires0 bl0 blb0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vss column_wires
xwires1 bl1 blb1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vss column_wires
xcdl dl vss cparasitic c=3f $ 15 um from the mux to the sense amplifier and write driver
xcdl_n dl_n vss cparasitic c=3f $ as xcdl

xsa dl dl_n sae sa_out sa_out_n vdd vss sense_amp
xwd we_en d dl dl_n vdd vss write_driver

* WRITE DRIVER WIRING
* The drawn write driver's own wiring as sram_core's extraction gives it: 9.47 fF on we_en and 8.34 fF on d, 3.61 fF
* of that between the two. The schematic driver has none.
xcwe we_en vss cparasitic c=5.86f
xcd d vss cparasitic c=4.73f
xcwd we_en d cparasitic c=3.61f
.ends slice
