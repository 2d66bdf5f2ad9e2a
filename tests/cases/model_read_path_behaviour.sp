* Behavioural read path for the model's read-path deck, with the deck's own net names. Test input only: every
* element here is ideal. Three reads 3 ns apart; in the second, dl_n falls at 1 mV/ps from the wordline's 50% point
* (3.575 ns) and sae rises from 3.8 ns over 100 ps to sae_top times the supply; the wordline falls 150 ps and
* cs0 125 ps after sae's 50% point. A fourth cycle at 9.3 ns has no sense_start, and there the wordline falls
* 250 ps and cs0 200 ps after wl_en.
.param vdd=1.2 sae_top=1
.csparam vsupply={vdd}

vwlen wl_en 0 pwl(0 0 0.3n 0 0.35n {vdd} 1.5n {vdd} 1.55n 0 3.3n 0 3.35n {vdd} 4.5n {vdd} 4.55n 0 6.3n 0 6.35n {vdd}
+ 7.5n {vdd} 7.55n 0 9.3n 0 9.35n {vdd} 10.5n {vdd} 10.55n 0)
bstart sense_start 0 v=v(wl_en)*(time < 9n)
vwl wl15 0 pwl(0 0 0.55n 0 0.6n {vdd} 1.75n {vdd} 1.8n 0 3.55n 0 3.6n {vdd} 3.975n {vdd} 4.025n 0 6.55n 0 6.6n {vdd}
+ 7.75n {vdd} 7.8n 0 9.55n 0 9.6n {vdd} 10.75n {vdd} 10.8n 0)
vcs cs0 0 pwl(0 0 3.5n 0 3.55n {vdd} 3.95n {vdd} 4.0n 0 9.5n 0 9.55n {vdd} 10.7n {vdd} 10.75n 0)
bcs_n cs0_n 0 v={vdd}-v(cs0)
vsae sae 0 pwl(0 0 0.8n 0 0.9n {vdd*sae_top} 2.0n {vdd*sae_top} 2.1n 0 3.8n 0 3.9n {vdd*sae_top} 5.0n {vdd*sae_top}
+ 5.1n 0 6.8n 0 6.9n {vdd*sae_top} 8.0n {vdd*sae_top} 8.1n 0)
vdout dout 0 pwl(0 0 4.1n 0 4.15n {vdd} 7.1n {vdd} 7.15n 0)
vprectl pre_ctl 0 pwl(0 0 0.1n 0 0.15n {vdd} 1.7n {vdd} 1.75n 0 3.1n 0 3.15n {vdd} 4.7n {vdd} 4.75n 0)
bpre pre_n 0 v=v(pre_ctl)
vdl dl 0 {vdd}
bdl_n dl_n 0 v={vdd} - 1e9*max(0, min(time - 3.575n, 0.5n))*(time < 5n)
