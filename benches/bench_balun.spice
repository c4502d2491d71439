* ============================================================================
* bench_balun.spice  Ideal lossless 50 to 100 ohm bench balun
* ============================================================================
* Controlled sources form an ideal 1:1.414 transformer, flat from DC to
* 10 GHz. It belongs to the benches and never to the IP.

.subckt bench_balun se p n
ep      p_src 0 se 0  0.70711
vsense_p p_src p 0
en      n_src 0 se 0 -0.70711
vsense_n n_src n 0
fp      se 0 vsense_p  0.70711
fn      se 0 vsense_n -0.70711
.ends bench_balun
