.subckt sram_core wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pl_n3 ph_n3 pre_ctl pre_n
+ bl1 blb1 cs0 cs0_n cs1 cs1_n we_en d sae sa_out sa_out_n dl dl_n vdd vdda vss

* ROW 15
xdec15 pl_n3 ph_n3 wl_in15 vdd vss dec_final
xwld15 wl_in15 wl15 vdd vss wl_driver

* PRECHARGE DRIVER
xprd pre_ctl pre_n vdd vss precharge_driver

* COLUMN 0 OF BIT 0
xcol0 bl0 blb0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n vdd vdda vss column

* SLICE 0 PERIPHERY
xmux bl0 blb0 bl1 blb1 cs0 cs0_n cs1 cs1_n pre_n dl dl_n vdd vss colmux
xsa dl dl_n sae sa_out sa_out_n vdd vss sense_amp
xwd we_en d dl dl_n vdd vss write_driver
.ends sram_core
