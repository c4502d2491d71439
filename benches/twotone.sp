* Ustra two-tone IMD3 around 6 dBm total output

* ============================================================================
* twotone.sp  Two tones 5 MHz apart, stepped drive
* ============================================================================

.include spice/ustra.spice
.include benches/bench_balun.spice

.param high_range=1 vccd=1.8
.param f1=2.4375e9 f2=2.4425e9 tsettle=50n twindow=200n tlevel={tsettle + twindow} nlevels=6 below=3

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
vvdd    vdd   0 {vdd}
vvccd   vccd  0 {vccd}
vrange  range 0 {high_range*vccd}

* ---------------------------------------------------------------------------
* Drive schedule
* ---------------------------------------------------------------------------
* pav is the total available power of both tones in dBm, stepped up by 1 dB a
* level from v(first), which the control block sets from the small-signal
* gain. The tones are in antiphase at time 0, so the envelope starts at zero.
vfirst  first 0 -20
bpav    pav 0 v = v(first) + min(floor(time/tlevel), nlevels - 1)
bsrc    src 0 v = sqrt(0.2*pwr(10, v(pav)/10))*(sin(2*pi*f1*time) - sin(2*pi*f2*time))
* AC stimulus for the gain estimate, 0 V in the transient
vac     src src_ac dc 0 ac 1
rsrc    src_ac se 50
xbalun  se rfin_p rfin_n bench_balun

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
xdut    rfin_p rfin_n rfout range vdd vccd 0 0 ustra
rload   rfout 0 50

.save v(rfout) v(pav)
.csparam tlevel={tlevel} nlevels={nlevels} below={below}

.control
set num_threads=1

* Small-signal transducer gain at the centre, from a 1 V open-circuit source
ac lin 1 2.44e9 2.44e9
let ac_gain_db = db(2*v(rfout))
print ac_gain_db

* Levels from 3 dB below to 2 dB above the drive that gives 6 dBm at the
* small-signal gain. The gain moves by more than 1 dB over the levels at some
* corners, and this span keeps the 6 dBm crossing inside them. The extracted
* core runs four levels from 2 dB below (nlevels=4 below=2), about 1 us.
let pav_first = floor(6 - ac_gain_db) - below
print pav_first
alter vfirst dc = $&pav_first

let tstop = tlevel*nlevels
tran 2p $&tstop 0 4p

set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata twotone.dat v(rfout) v(pav)
.endc
