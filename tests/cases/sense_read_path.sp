* Behavioural read path for the sense bench's control block, with the bench's own
* source and net names. Test input only: every element here is ideal.
.param vdd=1.2 offset=7m ione=10u izero=8u resolve=1 fire=1
.csparam vsupply={vdd}

vsup vdd 0 {vdd}

* STIMULUS
vpre pre_n 0 pwl(0 0 0.1n 0 0.15n {vdd} 2.2n {vdd} 2.25n 0 5.6n 0 5.65n {vdd})
vwlen wl_en 0 pwl(0 0 0.3n 0 0.35n {vdd} 2.0n {vdd} 2.05n 0 5.8n 0 5.85n {vdd})
vstart sense_start 0 pwl(0 0 0.3n 0 0.35n {vdd} 2.0n {vdd} 2.05n 0 5.8n 0 5.85n {vdd})
vween we_en 0 0
vdout dout 0 pwl(0 0 1.2n 0 1.25n {vdd} 6.8n {vdd} 6.85n 0)

* TIMING
* sae rises 0.5 ns after wl_en, so a read discharges for exactly 0.5 ns.
vsae sae 0 pwl(0 0 0.8n 0 0.85n {vdd*fire} 2.0n {vdd*fire} 2.05n 0 6.3n 0 6.35n {vdd*fire})
btrack sense_track_n 0 v={vdd}-v(sense_start)
bwl wl15 0 v=v(wl_en)

* DATA LINES
* 20 fF each, precharged through 1 kohm while pre_n is low. The stored 1 is read
* first and discharges dl_n, the stored 0 is read after 5 ns and discharges dl.
cdl dl 0 20f
cdl_n dl_n 0 20f
bpre vdd dl i=(v(pre_n) < {vdd/2})*(v(vdd) - v(dl))/1k
bpre_n vdd dl_n i=(v(pre_n) < {vdd/2})*(v(vdd) - v(dl_n))/1k
bone dl_n 0 i={ione}*(v(wl15) > {vdd/2})*(time < 3n)
bzero dl 0 i={izero}*(v(wl15) > {vdd/2})*(time > 5n)

* SEARCH DRIVE
vsp search_p 0 {vdd}
vsn search_n 0 {vdd}
rsp search_p dl 1e12
rsn search_n dl_n 1e12

* COMPARATOR
* Decides dl - dl_n against a fixed offset while sae is high.
bout sa_out 0 v={vdd*resolve}*(v(sae) > {vdd/2})*(v(dl) - v(dl_n) > {offset})
bout_n sa_out_n 0 v={vdd*resolve}*(v(sae) > {vdd/2})*(v(dl) - v(dl_n) <= {offset})
