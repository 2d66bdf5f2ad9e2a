.subckt predecoder a1 a2 a3 a4 wl_en sense_start stop_n pl_n0 pl_n1 pl_n2 pl_n3 ph_n0 ph_n1 ph_n2 ph_n3
+ sense_track_n vdd vss

* ADDRESS COMPLEMENTS
xni1 a1_n a1 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 $ two NAND3 inputs and wire, about 12 fF (delay table ss_cold inv 1.00 at 10 fF: 55 ps)
xpi1 a1_n a1 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 $ equal edges (delay table inv wp 2.00 for wn 1.00)
xni2 a2_n a2 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 $ as xni1
xpi2 a2_n a2 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 $ as xpi1
xni3 a3_n a3 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 $ as xni1
xpi3 a3_n a3 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 $ as xpi1
xni4 a4_n a4 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 $ as xni1
xpi4 a4_n a4 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 $ as xpi1

* LOW LINES, ADDR[2:1]
* wl_en arrives last, so it drives the NMOS next to the output.
xnl0a pl_n0 wl_en l0m1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ 4 dec_final inputs and 20 um, 23 fF (delay table ss_cold nand3 at 20 fF: 199 ps for 1.00, 121 ps for 2.00)
xnl0b l0m1 a2_n l0m2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ as xnl0a
xnl0c l0m2 a1_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ as xnl0a
xpl0a pl_n0 wl_en vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ equal edges (delay table nand3 wp 0.67 of wn)
xpl0b pl_n0 a2_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as xpl0a
xpl0c pl_n0 a1_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as xpl0a
xcpl0 pl_n0 vss cparasitic c=4f $ 20 um of line
xnl1a pl_n1 wl_en l1m1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ as xnl0a
xnl1b l1m1 a2_n l1m2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ as xnl0a
xnl1c l1m2 a1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ as xnl0a
xpl1a pl_n1 wl_en vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as xpl0a
xpl1b pl_n1 a2_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as xpl0a
xpl1c pl_n1 a1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as xpl0a
xcpl1 pl_n1 vss cparasitic c=4f $ 20 um of line
xnl2a pl_n2 wl_en l2m1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ as xnl0a
xnl2b l2m1 a2 l2m2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ as xnl0a
xnl2c l2m2 a1_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ as xnl0a
xpl2a pl_n2 wl_en vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as xpl0a
xpl2b pl_n2 a2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as xpl0a
xpl2c pl_n2 a1_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as xpl0a
xcpl2 pl_n2 vss cparasitic c=4f $ 20 um of line
xnl3a pl_n3 wl_en l3m1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ as xnl0a
xnl3b l3m1 a2 l3m2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ as xnl0a
xnl3c l3m2 a1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ as xnl0a
xpl3a pl_n3 wl_en vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as xpl0a
xpl3b pl_n3 a2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as xpl0a
xpl3c pl_n3 a1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as xpl0a
xcpl3 pl_n3 vss cparasitic c=4f $ 20 um of line

* HIGH LINES, ADDR[4:3], ENDED AT SENSE
* NAND4s: stop_n from the delay chain falls as sae rises and pulls the selected line high, which ends the read's
* wordline without the done register. stop_n is high through the decode, so it sits next to vss.
xnh0a ph_n0 wl_en h0m1 vss sg13_lv_nmos w=2.0u l=0.13u ng=1 $ four in series at 2.0 um pull down as three at 1.5 um, so both line groups fall together
xnh0b h0m1 a4_n h0m2 vss sg13_lv_nmos w=2.0u l=0.13u ng=1 $ as xnh0a
xnh0c h0m2 a3_n h0m3 vss sg13_lv_nmos w=2.0u l=0.13u ng=1 $ as xnh0a
xnh0d h0m3 stop_n vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 $ as xnh0a
xph0a ph_n0 wl_en vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as xpl0a
xph0b ph_n0 a4_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as xpl0a
xph0c ph_n0 a3_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as xpl0a
xph0d ph_n0 stop_n vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 $ raises the line's 23 fF alone, twice xpl0a for a fast wordline end
xcph0 ph_n0 vss cparasitic c=4f $ 20 um of line
xnh1a ph_n1 wl_en h1m1 vss sg13_lv_nmos w=2.0u l=0.13u ng=1 $ as xnh0a
xnh1b h1m1 a4_n h1m2 vss sg13_lv_nmos w=2.0u l=0.13u ng=1 $ as xnh0a
xnh1c h1m2 a3 h1m3 vss sg13_lv_nmos w=2.0u l=0.13u ng=1 $ as xnh0a
xnh1d h1m3 stop_n vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 $ as xnh0a
xph1a ph_n1 wl_en vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as xpl0a
xph1b ph_n1 a4_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as xpl0a
xph1c ph_n1 a3 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as xpl0a
xph1d ph_n1 stop_n vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 $ as xph0d
xcph1 ph_n1 vss cparasitic c=4f $ 20 um of line
xnh2a ph_n2 wl_en h2m1 vss sg13_lv_nmos w=2.0u l=0.13u ng=1 $ as xnh0a
xnh2b h2m1 a4 h2m2 vss sg13_lv_nmos w=2.0u l=0.13u ng=1 $ as xnh0a
xnh2c h2m2 a3_n h2m3 vss sg13_lv_nmos w=2.0u l=0.13u ng=1 $ as xnh0a
xnh2d h2m3 stop_n vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 $ as xnh0a
xph2a ph_n2 wl_en vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as xpl0a
xph2b ph_n2 a4 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as xpl0a
xph2c ph_n2 a3_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as xpl0a
xph2d ph_n2 stop_n vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 $ as xph0d
xcph2 ph_n2 vss cparasitic c=4f $ 20 um of line
xnh3a ph_n3 wl_en h3m1 vss sg13_lv_nmos w=2.0u l=0.13u ng=1 $ as xnh0a
xnh3b h3m1 a4 h3m2 vss sg13_lv_nmos w=2.0u l=0.13u ng=1 $ as xnh0a
xnh3c h3m2 a3 h3m3 vss sg13_lv_nmos w=2.0u l=0.13u ng=1 $ as xnh0a
xnh3d h3m3 stop_n vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 $ as xnh0a
xph3a ph_n3 wl_en vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as xpl0a
xph3b ph_n3 a4 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as xpl0a
xph3c ph_n3 a3 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as xpl0a
xph3d ph_n3 stop_n vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 $ as xph0d
xcph3 ph_n3 vss cparasitic c=4f $ 20 um of line

* DUMMY LINE
xnda sense_track_n sense_start dm1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ same gate and position as wl_en in a predecoder NAND3
xndb dm1 vdd dm2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ as xnl0a
xndc dm2 vdd vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ as xnl0a
xpda sense_track_n sense_start vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as xpl0a
xpdb sense_track_n vdd vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as xpl0a
xpdc sense_track_n vdd vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as xpl0a
xcd sense_track_n vss cparasitic c=4f $ 20 um, as a line
xnr0a dummy0 sense_track_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ dec_final NOR2 as load, other input high as in three of the four rows
xnr0b dummy0 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as xnr0a
xpr0a dummy0m sense_track_n vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 $ as xnr0a
xpr0b dummy0 vdd dummy0m vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 $ as xnr0a
xnr1a dummy1 sense_track_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as xnr0a
xnr1b dummy1 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as xnr0a
xpr1a dummy1m sense_track_n vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 $ as xnr0a
xpr1b dummy1 vdd dummy1m vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 $ as xnr0a
xnr2a dummy2 sense_track_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as xnr0a
xnr2b dummy2 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as xnr0a
xpr2a dummy2m sense_track_n vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 $ as xnr0a
xpr2b dummy2 vdd dummy2m vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 $ as xnr0a
xnr3a dummy3 sense_track_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as xnr0a
xnr3b dummy3 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as xnr0a
xpr3a dummy3m sense_track_n vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 $ as xnr0a
xpr3b dummy3 vdd dummy3m vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 $ as xnr0a

* SENSE_START BALANCE
* sense_start carries idle copies of the wl_en inputs (four NAND3 and four NAND4 here, two NAND3 in col_select). The
* controller drives both from equal buffers, so without them sense_start leads wl_en by 23 ps at tt.
xbn0a bal0 sense_start bal0m vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ idle predecoder NAND3 input
xbn0b bal0m vss vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ as xbn0a
xbp0a bal0 sense_start vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as xbn0a
xbp0b bal0 vss vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as xbn0a
xbn1a bal1 sense_start bal1m vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ as xbn0a
xbn1b bal1m vss vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ as xbn0a
xbp1a bal1 sense_start vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as xbn0a
xbp1b bal1 vss vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as xbn0a
xbn2a bal2 sense_start bal2m vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ as xbn0a
xbn2b bal2m vss vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ as xbn0a
xbp2a bal2 sense_start vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as xbn0a
xbp2b bal2 vss vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as xbn0a
xbn3a bal3 sense_start bal3m vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ as xbn0a
xbn3b bal3m vss vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ as xbn0a
xbp3a bal3 sense_start vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as xbn0a
xbp3b bal3 vss vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as xbn0a
xbn4a bal4 sense_start bal4m vss sg13_lv_nmos w=2.0u l=0.13u ng=1 $ idle high-line NAND4 input
xbn4b bal4m vss vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 $ as xbn4a
xbp4a bal4 sense_start vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as xbn0a
xbp4b bal4 vss vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as xbn0a
xbn5a bal5 sense_start bal5m vss sg13_lv_nmos w=2.0u l=0.13u ng=1 $ idle high-line NAND4 input
xbn5b bal5m vss vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 $ as xbn5a
xbp5a bal5 sense_start vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as xbn0a
xbp5b bal5 vss vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as xbn0a
xbn6a bal6 sense_start bal6m vss sg13_lv_nmos w=2.0u l=0.13u ng=1 $ idle high-line NAND4 input
xbn6b bal6m vss vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 $ as xbn6a
xbp6a bal6 sense_start vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as xbn0a
xbp6b bal6 vss vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as xbn0a
xbn7a bal7 sense_start bal7m vss sg13_lv_nmos w=2.0u l=0.13u ng=1 $ idle high-line NAND4 input
xbn7b bal7m vss vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 $ as xbn7a
xbp7a bal7 sense_start vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as xbn0a
xbp7b bal7 vss vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as xbn0a
xbc0a cbal0 sense_start cbal0m vss sg13_lv_nmos w=0.75u l=0.13u ng=1 $ idle col_select NAND3 input
xbc0b cbal0m vss vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 $ as xbc0a
xbd0a cbal0 sense_start vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ as xbc0a
xbd0b cbal0 vss vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ as xbc0a
xbc1a cbal1 sense_start cbal1m vss sg13_lv_nmos w=0.75u l=0.13u ng=1 $ as xbc0a
xbc1b cbal1m vss vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 $ as xbc0a
xbd1a cbal1 sense_start vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ as xbc0a
xbd1b cbal1 vss vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ as xbc0a

.ends predecoder
