.subckt column bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n vdd vdda vss

* CELLS
xcell0 bl blb wl0 vdda vss bitcell
xcell1 bl blb wl1 vdda vss bitcell
xcell2 bl blb wl2 vdda vss bitcell
xcell3 bl blb wl3 vdda vss bitcell
xcell4 bl blb wl4 vdda vss bitcell
xcell5 bl blb wl5 vdda vss bitcell
xcell6 bl blb wl6 vdda vss bitcell
xcell7 bl blb wl7 vdda vss bitcell
xcell8 bl blb wl8 vdda vss bitcell
xcell9 bl blb wl9 vdda vss bitcell
xcell10 bl blb wl10 vdda vss bitcell
xcell11 bl blb wl11 vdda vss bitcell
xcell12 bl blb wl12 vdda vss bitcell
xcell13 bl blb wl13 vdda vss bitcell
xcell14 bl blb wl14 vdda vss bitcell
xcell15 bl blb wl15 vdda vss bitcell

* WIRE LOADS
xcbl0 bl vss cparasitic c=0.4f $ 2.0 um of bitline at 0.2 fF/um
xcblb0 blb vss cparasitic c=0.4f $ 2.0 um of bitline at 0.2 fF/um
xcwl0 wl0 vss cparasitic c=0.48f $ 2.4 um of wordline at 0.2 fF/um
xcbl1 bl vss cparasitic c=0.4f $ 2.0 um of bitline at 0.2 fF/um
xcblb1 blb vss cparasitic c=0.4f $ 2.0 um of bitline at 0.2 fF/um
xcwl1 wl1 vss cparasitic c=0.48f $ 2.4 um of wordline at 0.2 fF/um
xcbl2 bl vss cparasitic c=0.4f $ 2.0 um of bitline at 0.2 fF/um
xcblb2 blb vss cparasitic c=0.4f $ 2.0 um of bitline at 0.2 fF/um
xcwl2 wl2 vss cparasitic c=0.48f $ 2.4 um of wordline at 0.2 fF/um
xcbl3 bl vss cparasitic c=0.4f $ 2.0 um of bitline at 0.2 fF/um
xcblb3 blb vss cparasitic c=0.4f $ 2.0 um of bitline at 0.2 fF/um
xcwl3 wl3 vss cparasitic c=0.48f $ 2.4 um of wordline at 0.2 fF/um
xcbl4 bl vss cparasitic c=0.4f $ 2.0 um of bitline at 0.2 fF/um
xcblb4 blb vss cparasitic c=0.4f $ 2.0 um of bitline at 0.2 fF/um
xcwl4 wl4 vss cparasitic c=0.48f $ 2.4 um of wordline at 0.2 fF/um
xcbl5 bl vss cparasitic c=0.4f $ 2.0 um of bitline at 0.2 fF/um
xcblb5 blb vss cparasitic c=0.4f $ 2.0 um of bitline at 0.2 fF/um
xcwl5 wl5 vss cparasitic c=0.48f $ 2.4 um of wordline at 0.2 fF/um
xcbl6 bl vss cparasitic c=0.4f $ 2.0 um of bitline at 0.2 fF/um
xcblb6 blb vss cparasitic c=0.4f $ 2.0 um of bitline at 0.2 fF/um
xcwl6 wl6 vss cparasitic c=0.48f $ 2.4 um of wordline at 0.2 fF/um
xcbl7 bl vss cparasitic c=0.4f $ 2.0 um of bitline at 0.2 fF/um
xcblb7 blb vss cparasitic c=0.4f $ 2.0 um of bitline at 0.2 fF/um
xcwl7 wl7 vss cparasitic c=0.48f $ 2.4 um of wordline at 0.2 fF/um
xcbl8 bl vss cparasitic c=0.4f $ 2.0 um of bitline at 0.2 fF/um
xcblb8 blb vss cparasitic c=0.4f $ 2.0 um of bitline at 0.2 fF/um
xcwl8 wl8 vss cparasitic c=0.48f $ 2.4 um of wordline at 0.2 fF/um
xcbl9 bl vss cparasitic c=0.4f $ 2.0 um of bitline at 0.2 fF/um
xcblb9 blb vss cparasitic c=0.4f $ 2.0 um of bitline at 0.2 fF/um
xcwl9 wl9 vss cparasitic c=0.48f $ 2.4 um of wordline at 0.2 fF/um
xcbl10 bl vss cparasitic c=0.4f $ 2.0 um of bitline at 0.2 fF/um
xcblb10 blb vss cparasitic c=0.4f $ 2.0 um of bitline at 0.2 fF/um
xcwl10 wl10 vss cparasitic c=0.48f $ 2.4 um of wordline at 0.2 fF/um
xcbl11 bl vss cparasitic c=0.4f $ 2.0 um of bitline at 0.2 fF/um
xcblb11 blb vss cparasitic c=0.4f $ 2.0 um of bitline at 0.2 fF/um
xcwl11 wl11 vss cparasitic c=0.48f $ 2.4 um of wordline at 0.2 fF/um
xcbl12 bl vss cparasitic c=0.4f $ 2.0 um of bitline at 0.2 fF/um
xcblb12 blb vss cparasitic c=0.4f $ 2.0 um of bitline at 0.2 fF/um
xcwl12 wl12 vss cparasitic c=0.48f $ 2.4 um of wordline at 0.2 fF/um
xcbl13 bl vss cparasitic c=0.4f $ 2.0 um of bitline at 0.2 fF/um
xcblb13 blb vss cparasitic c=0.4f $ 2.0 um of bitline at 0.2 fF/um
xcwl13 wl13 vss cparasitic c=0.48f $ 2.4 um of wordline at 0.2 fF/um
xcbl14 bl vss cparasitic c=0.4f $ 2.0 um of bitline at 0.2 fF/um
xcblb14 blb vss cparasitic c=0.4f $ 2.0 um of bitline at 0.2 fF/um
xcwl14 wl14 vss cparasitic c=0.48f $ 2.4 um of wordline at 0.2 fF/um
xcbl15 bl vss cparasitic c=0.4f $ 2.0 um of bitline at 0.2 fF/um
xcblb15 blb vss cparasitic c=0.4f $ 2.0 um of bitline at 0.2 fF/um
xcwl15 wl15 vss cparasitic c=0.48f $ 2.4 um of wordline at 0.2 fF/um

* PRECHARGE AND EQUALISE
* A write leaves one line at 0 V, and pre_n falls only once the wordline and column select are low, late in the
* low phase. The devices restore a fully discharged pair to 10 mV below vdd in 0.48 ns at ss_cold, a tenth of the phase.
xpre_bl bl pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ 0.4 um for the restore above (gm/ID table pmos ss L 0.13: 104 uA/um at 1.075 V)
xpre_blb blb pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ as xpre_bl
xeq bl pre_n blb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ 0.3 um holds the pair equal while it rises, so the next read starts from no split

.ends column
