* ============================================================================
* ustra.spice  Ustra top level
* ============================================================================
* vss_aux must be joined to vss at the pad, so that a testbench can read the
* auxiliary current alone there. Bonded apart, the two grounds bounce against
* each other and the high range oscillates in common mode near 5 GHz.
* lscale scales the inductance of every winding, for the coil's spread.

.subckt ustra rfin_p rfin_n rfout range vdd vccd vss vss_aux lscale=1

xcore   rfin_p rfin_n drv_p drv_n pa_p pa_n range vdd vccd vss vss_aux ustra_core
xcoils  drv_p drv_n pa_p pa_n rfout vdd vss ustra_coils lscale={lscale}

.ends ustra
