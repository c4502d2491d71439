* Ustra stepped-drive sweep at 2.44 GHz

* ============================================================================
* sweep.sp  Stepped-drive sweep from -25 to +5 dBm available
* ============================================================================

.include spice/ustra.spice
.include benches/bench_balun.spice

.param high_range=1 vccd=1.8 lscale=1
.param f0=2.44e9 ncycles=12 tstep={ncycles/f0} nsteps=19

* ---------------------------------------------------------------------------
* Supplies and ground returns
* ---------------------------------------------------------------------------
vvdd     vdd     0 {vdd}
vvccd    vccd    0 {vccd}
vrange   range   0 {high_range*vccd}
* Both grounds return through 0 V sources, so that the stress checks can name
* them. The auxiliary stage's own return gives its current without reading
* device terminals, which an extracted leaf renumbers.
vvss     vss     0 0
vvss_aux vss_aux 0 0

* ---------------------------------------------------------------------------
* Drive schedule
* ---------------------------------------------------------------------------
* pav holds the available power in dBm of the current step: 5 dB steps from
* -25 to -10 dBm, then 1 dB steps to +5 dBm.
bpav    pav 0 v = floor(time/tstep) <= 3 ? -25 + 5*floor(time/tstep) : floor(time/tstep) - 13
bsrc    src 0 v = sqrt(0.4*pwr(10, v(pav)/10))*sin(2*pi*f0*time)
rsrc    src se 50
xbalun  se rfin_p rfin_n bench_balun

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
xdut    rfin_p rfin_n rfout range vdd vccd vss vss_aux ustra lscale={lscale}
rload   rfout 0 50

.tran 2p {nsteps*tstep} 0 4p
.save v(rfout) v(pav) i(vvdd) i(vvccd) i(vvss_aux)
.save i(l.xdut.xcoils.lint_p) i(l.xdut.xcoils.lint_n) i(l.xdut.xcoils.lpri_p) i(l.xdut.xcoils.lpri_n)

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Nets read by the stress checks
* ---------------------------------------------------------------------------
* Each net is named once, here. Only ports and labelled inner nets are read,
* because an extraction keeps no other names. The assembled core is
* extracted flat, so a child's net goes by its flat name (xdrv_g_p for
* xdrv.g_p), and the deck runs on the extraction only.
set drv_p      = xdut.drv_p
set drv_n      = xdut.drv_n
set pa_p       = xdut.pa_p
set pa_n       = xdut.pa_n
set vg_drv     = xdut.xcore.vg_drv
set vg_main    = xdut.xcore.vg_main
set vtail      = xdut.xcore.vtail
set load_on    = xdut.xcore.load_on
set drive_foot = xdut.xcore.drive_foot
set tail_drain = xdut.xcore.xreplica_tail_drain
set drv_g_p    = xdut.xcore.xdrv_g_p
set drv_g_n    = xdut.xcore.xdrv_g_n
set drv_d_p    = xdut.xcore.xdrv_d_p
set drv_d_n    = xdut.xcore.xdrv_d_n
set drv_tail   = xdut.xcore.xdrv_tail
set drv_vcas   = xdut.xcore.xdrv_vcas_l
set drv_sw_p   = xdut.xcore.xdrv_sw_p
set drv_sw_n   = xdut.xcore.xdrv_sw_n
set main_g_p   = xdut.xcore.xmain_g_p
set main_g_n   = xdut.xcore.xmain_g_n
set main_d_p   = xdut.xcore.xmain_d_p
set main_d_n   = xdut.xcore.xmain_d_n
set main_vcas  = xdut.xcore.xmain_vcas_l
set aux_g_p    = xdut.xcore.xaux_g_p
set aux_g_n    = xdut.xcore.xaux_g_n
set aux_d_p    = xdut.xcore.xaux_d_p
set aux_d_n    = xdut.xcore.xaux_d_n
set aux_vcas   = xdut.xcore.xaux_vcas_l
set vcas_main  = xdut.xcore.vcas_main
set vcas_drv   = xdut.xcore.vcas_drv
set vcas_aux   = xdut.xcore.vcas_aux
set foot_main  = xdut.xcore.cascode_main_source
set foot_drv   = xdut.xcore.cascode_drive_source
set foot_aux   = xdut.xcore.cascode_aux_source

* gate, drain, source and bulk of every nfet_01v8
set nfet_01v8 = ( $drv_g_p    $drv_d_p    $drv_tail   vss      )
set nfet_01v8 = ( $nfet_01v8  $drv_g_n    $drv_d_n    $drv_tail   vss      )
set nfet_01v8 = ( $nfet_01v8  $vtail      $drv_tail   vss         vss      )
set nfet_01v8 = ( $nfet_01v8  $main_g_p   $main_d_p   vss         vss      )
set nfet_01v8 = ( $nfet_01v8  $main_g_n   $main_d_n   vss         vss      )
set nfet_01v8 = ( $nfet_01v8  $aux_g_p    $aux_d_p    vss_aux     vss_aux  )
set nfet_01v8 = ( $nfet_01v8  $aux_g_n    $aux_d_n    vss_aux     vss_aux  )
set nfet_01v8 = ( $nfet_01v8  $vg_main    $vg_main    vss         vss      )
set nfet_01v8 = ( $nfet_01v8  $vg_drv     $vg_drv     $drive_foot vss      )
set nfet_01v8 = ( $nfet_01v8  $vg_drv     $vtail      $tail_drain vss      )
set nfet_01v8 = ( $nfet_01v8  $vtail      $tail_drain vss         vss      )

* gate against drain and against source of the g5v0d10v5 cascodes and load
* switches
set g5v0d10v5 = ( $drv_vcas   $drv_p      $drv_vcas   $drv_d_p  )
set g5v0d10v5 = ( $g5v0d10v5  $drv_vcas   $drv_n      $drv_vcas   $drv_d_n  )
set g5v0d10v5 = ( $g5v0d10v5  $main_vcas  $pa_p       $main_vcas  $main_d_p )
set g5v0d10v5 = ( $g5v0d10v5  $main_vcas  $pa_n       $main_vcas  $main_d_n )
set g5v0d10v5 = ( $g5v0d10v5  $aux_vcas   $pa_p       $aux_vcas   $aux_d_p  )
set g5v0d10v5 = ( $g5v0d10v5  $aux_vcas   $pa_n       $aux_vcas   $aux_d_n  )
set g5v0d10v5 = ( $g5v0d10v5  $load_on    $drv_sw_p   $load_on    $drv_sw_n )
set g5v0d10v5 = ( $g5v0d10v5  $load_on    vss )

* p side, then n side, of every diffusion junction in the RF path, each n+
* net against the substrate of its own stage. The RF path holds no p+.
set junction = ( vss        $drv_d_p    vss         $drv_d_n    vss      $drv_tail )
set junction = ( $junction  vss         $drv_p      vss         $drv_n )
set junction = ( $junction  vss         $main_d_p   vss         $main_d_n )
set junction = ( $junction  vss         $pa_p       vss         $pa_n )
set junction = ( $junction  vss_aux     $aux_d_p    vss_aux     $aux_d_n )
set junction = ( $junction  vss_aux     $pa_p       vss_aux     $pa_n )
set junction = ( $junction  vss         $vg_main    vss         $vg_drv     vss      $drive_foot )
set junction = ( $junction  vss         $vtail      vss         $tail_drain )
set junction = ( $junction  vss         $vcas_main  vss         $foot_main )
set junction = ( $junction  vss         $vcas_drv   vss         $foot_drv )
set junction = ( $junction  vss         $vcas_aux   vss         $foot_aux )
set junction = ( $junction  vss         $drv_sw_p   vss         $drv_sw_n )
* the sources on vss, at zero bias, so the figure reads 0 when every other
* junction is reversed
set junction = ( $junction  vss         vss )

foreach net $nfet_01v8 $g5v0d10v5 $junction
  save $net
end
run

* ---------------------------------------------------------------------------
* Block currents
* ---------------------------------------------------------------------------
* Drawn from vdd as negative, like i(vvdd). The coils stay lumped, so their
* branch currents hold on extracted leaves.
let i_driver = i(l.xdut.xcoils.lint_p) + i(l.xdut.xcoils.lint_n)
let i_pa     = i(l.xdut.xcoils.lpri_p) + i(l.xdut.xcoils.lpri_n)
let i_aux    = -i(vvss_aux)
let i_bias   = i(vvdd) - i_driver - i_pa

* ---------------------------------------------------------------------------
* nfet_01v8 stress
* ---------------------------------------------------------------------------
* largest voltage across any two terminals of one device over the sweep
let vmax_nfet_v = 0
let first = 1
while first <= $#nfet_01v8
  let terminal = first
  let top = v($nfet_01v8[$&terminal])
  let bottom = top
  repeat 3
    let terminal = terminal + 1
    let node = v($nfet_01v8[$&terminal])
    let top = (top + node + abs(top - node))/2
    let bottom = (bottom + node - abs(bottom - node))/2
  end
  let spread = vecmax(top - bottom)
  let vmax_nfet_v = (vmax_nfet_v + spread + abs(vmax_nfet_v - spread))/2
  let first = first + 4
end
print vmax_nfet_v

* ---------------------------------------------------------------------------
* g5v0d10v5 gate stress
* ---------------------------------------------------------------------------
* Against 5.5 V, the largest gate-to-source voltage at which the kit's
* g5v0d10v5 models are valid (SkyWater SKY130 PDK documentation, Device
* Details, 5.0V/10.5V NMOS FET and 5.0V/10.5V PMOS FET). The gate-to-drain
* voltage is held to the same oxide rating.
let vmax_g5v0d10v5_v = 0
let gate = 1
while gate < $#g5v0d10v5
  let other = gate + 1
  let spread = vecmax(abs(v($g5v0d10v5[$&gate]) - v($g5v0d10v5[$&other])))
  let vmax_g5v0d10v5_v = (vmax_g5v0d10v5_v + spread + abs(vmax_g5v0d10v5_v - spread))/2
  let gate = gate + 2
end
print vmax_g5v0d10v5_v

* ---------------------------------------------------------------------------
* Junction forward bias
* ---------------------------------------------------------------------------
* largest p-side over n-side voltage of any listed junction over the sweep
let vfwd_junction_v = vecmax(v($junction[1]) - v($junction[2]))
let anode = 3
while anode < $#junction
  let cathode = anode + 1
  let forward = vecmax(v($junction[$&anode]) - v($junction[$&cathode]))
  let vfwd_junction_v = (vfwd_junction_v + forward + abs(vfwd_junction_v - forward))/2
  let anode = anode + 2
end
print vfwd_junction_v

set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata sweep.dat v(rfout) v(pav) i(vvdd) i(vvccd) i_driver i_pa i_aux i_bias
.endc
