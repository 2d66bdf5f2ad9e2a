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

* PRECHARGE AND EQUALISE
* A write leaves one line at 0 V, and pre_n falls only once the wordline and column select are low, late in the
* low phase. The devices restore a fully discharged pair to 10 mV below vdd in 0.48 ns at ss_cold, a tenth of the phase.
xpre_bl bl pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ 0.4 um for the restore above (gm/ID table pmos ss L 0.13: 104 uA/um at 1.075 V)
xpre_blb blb pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ as xpre_bl
xeq bl pre_n blb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ 0.3 um holds the pair equal while it rises, so the next read starts from no split

.ends column
