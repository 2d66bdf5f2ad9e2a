.subckt delay_chain in out vdd vss

* DELAY
* Three inverting stages, then the two of the sae driver. The delay is set by the two small stages,
* long enough that sae follows the 110 mV split point in the whole macro at every corner.
xp1 n1 in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ first load on sense_track_n kept small, so the dummy NAND3 sees a line-like load
xn1 n1 in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as xp1
xp2 n2 n1 vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1 $ minimum-width delay stage, L 0.25 um for the read bench split at ss_cold
xn2 n2 n1 vss vss sg13_lv_nmos w=0.15u l=0.25u ng=1 $ as xp2
xp3 n3 n2 vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1 $ as xp2
xn3 n3 n2 vss vss sg13_lv_nmos w=0.15u l=0.25u ng=1 $ as xp2

* DRIVER
xdrv n3 out vdd vss sae_driver $ generated from the sae load and edge, ss_cold
.ends delay_chain
