* ============================================================================
* ustra_coils.spice  Interstage coil and combining transformer, lumped
* ============================================================================
* Magic extracts no inductance, so these windings stay lumped and outside the
* drawn core. Each winding, measured at its own ends as it is used, has a Q
* of 10 at 2.44 GHz: the centre-tapped halves carry wL(1+k)/Q each, since
* their coupling puts 2L(1+k) between the ends but only two halves of loss.
* lint and lpri are centred on the extraction of the assembled core, whose
* drawn wiring replaced the estimated wire loads of the drawn leaves. lint
* puts the interstage resonance where it was on those leaves, so that
* windings 10 % low and 10 % high detune it about equally. lpri, lsec and
* csec_w give each drain about 108 ohm in parallel at tt with the drain
* capacitance tuning it, and the least transformer loss that load allows.
* csec_w gives about 1.2 pF.

.subckt ustra_coils drv_p drv_n pa_p pa_n rfout vdd vss
+ lint=3.71n kint=0.6 lpri=1.75n kpri=0.6 lsec=3.1n ksec=0.716 csec_w=24.2 lscale=1

* series loss of a winding for a Q of 10 at 2.44 GHz, per henry
.param wq={2*3.14159265*2.44e9/10}

* ---------------------------------------------------------------------------
* Interstage centre-tapped coil
* ---------------------------------------------------------------------------
lint_p  drv_p int_p {lint*lscale}
rint_p  int_p vdd   {lint*lscale*(1+kint)*wq}
lint_n  drv_n int_n {lint*lscale}
rint_n  int_n vdd   {lint*lscale*(1+kint)*wq}
kint    lint_p lint_n {-kint}

* ---------------------------------------------------------------------------
* Combining transformer
* ---------------------------------------------------------------------------
* Primary halves from each drain to the vdd centre tap. kpri couples the
* halves, and ksec gives 0.8 between the whole primary and the secondary.
lpri_p  pa_p pri_p {lpri*lscale}
rpri_p  pri_p vdd  {lpri*lscale*(1+kpri)*wq}
lpri_n  pa_n pri_n {lpri*lscale}
rpri_n  pri_n vdd  {lpri*lscale*(1+kpri)*wq}
lsec    sec_a sec_b {lsec*lscale}
rsec    sec_b vss  {lsec*lscale*wq}
kpp     lpri_p lpri_n {-kpri}
kps_p   lpri_p lsec   {ksec}
kps_n   lpri_n lsec   {-ksec}

* series MIM tunes out the secondary reactance
xcsec   sec_a rfout sky130_fd_pr__cap_mim_m3_1 w={csec_w} l={csec_w}

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
cw_ct   vdd   vss 50f
cw_out  rfout vss 50f

.ends ustra_coils
