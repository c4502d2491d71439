* ============================================================================
* bench_package.spice  Bond wire of one supply or ground pin
* ============================================================================

.subckt bench_bondwire pin board
lwire   pin  mid   1n
rwire   mid  board 0.1
.ends bench_bondwire
