* ============================================================================
* ustra.spice  Ustra top level
* ============================================================================
* The class-C stage returns its source current through its own pin, vss_aux,
* which must be joined to vss at the pad, so that a testbench can read the
* auxiliary current alone there. Bonded apart, the two grounds bounce against
* each other and the high range oscillates in common mode near 5 GHz.
* lscale scales the inductance of every winding, for the coil's spread.

.subckt ustra rfin_p rfin_n rfout range vdd vccd vss vss_aux lscale=1

xbias   vdd vccd vss range vg_drv vtail vcas_drv vg_main vcas_main vg_aux vcas_aux load_on ustra_bias
xdrv    rfin_p rfin_n drv_p drv_n vg_drv vtail vcas_drv load_on vdd vss ustra_driver
xmain   drv_p drv_n pa_p pa_n vg_main vcas_main vss ustra_main
xaux    drv_p drv_n pa_p pa_n vg_aux vcas_aux vss_aux ustra_aux
xcoils  drv_p drv_n pa_p pa_n rfout vdd vss ustra_coils lscale={lscale}
xsupply vdd vss ustra_supply

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
cw_dp   drv_p vss 40f
cw_dn   drv_n vss 40f
cw_pp   pa_p  vss 100f
cw_pn   pa_n  vss 100f

.ends ustra
