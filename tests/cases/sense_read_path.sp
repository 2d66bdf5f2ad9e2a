* Behavioural read path for the sense bench's control block, with the bench's own
* source and net names. Test input only: every element here is ideal.
.param vdd=1.2 offset=7m ione=10u izero=8u resolve=1 fire=1 band=0
.csparam vsupply={vdd}

vsup vdd 0 {vdd}

* STIMULUS
* A stored 0 that no figure uses, then the stored 1 and, 8 ns later, the stored 0.
vpre pre_n 0 pwl(0 0 0.1n 0 0.15n {vdd} 1.7n {vdd} 1.75n 0 2.7n 0 2.75n {vdd} 4.8n {vdd} 4.85n 0 10.8n 0 10.85n {vdd})
vwlen wl_en 0 pwl(0 0 0.3n 0 0.35n {vdd} 1.5n {vdd} 1.55n 0 2.9n 0 2.95n {vdd} 4.6n {vdd} 4.65n 0 11.0n 0 11.05n {vdd})
vstart sense_start 0 pwl(0 0 0.3n 0 0.35n {vdd} 1.5n {vdd} 1.55n 0 2.9n 0 2.95n {vdd} 4.6n {vdd} 4.65n 0 11.0n 0 11.05n {vdd})
vween we_en 0 0
vdout dout 0 pwl(0 0 3.8n 0 3.85n {vdd} 12.0n {vdd} 12.05n 0)

* TIMING
* sae rises 0.5 ns after wl_en, so a read discharges for exactly 0.5 ns. The first sae stays high
* past the end of each offset-search run.
vsae sae 0 pwl(0 0 0.8n 0 0.85n {vdd*fire} 2.0n {vdd*fire} 2.05n 0 3.4n 0 3.45n {vdd*fire} 4.6n {vdd*fire} 4.65n 0
+ 11.5n 0 11.55n {vdd*fire})
btrack sense_track_n 0 v={vdd}-v(sense_start)
bwl wl15 0 v=v(wl_en)

* DATA LINES
* 20 fF each, precharged through 1 kohm while pre_n is low. The stored 1 discharges
* dl_n, and both stored 0 reads discharge dl.
cdl dl 0 20f
cdl_n dl_n 0 20f
bpre vdd dl i=(v(pre_n) < {vdd/2})*(v(vdd) - v(dl))/1k
bpre_n vdd dl_n i=(v(pre_n) < {vdd/2})*(v(vdd) - v(dl_n))/1k
bone dl_n 0 i={ione}*(v(wl15) > {vdd/2})*(time > 2.5n)*(time < 5n)
bzero dl 0 i={izero}*(v(wl15) > {vdd/2})*((time < 2n) + (time > 10n))

* SEARCH DRIVE
vsp search_p 0 {vdd}
vsn search_n 0 {vdd}
rsp search_p dl 1e12
rsn search_n dl_n 1e12

* COMPARATOR
* Decides dl - dl_n against a fixed offset while sae is high. An input within band of the offset
* leaves the outputs at 0.3 vdd, a slow decision that still leans the right way.
bout sa_out 0 v={vdd*resolve}*(v(sae) > {vdd/2})*(v(dl) - v(dl_n) > {offset})*(1 - 0.7*(abs(v(dl) - v(dl_n) - {offset}) < {band}))
bout_n sa_out_n 0 v={vdd*resolve}*(v(sae) > {vdd/2})*(v(dl) - v(dl_n) <= {offset})*(1 - 0.7*(abs(v(dl) - v(dl_n) - {offset}) < {band}))
