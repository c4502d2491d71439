Function bench stepped over its own drive
=========================================

The function bench ramps the supplies for 1 us and starts the 2.44 GHz drive
after the bias has settled. With only a 20 ns timestep ceiling, ngspice kept
its long steps after the drive started and sampled the carrier far below
its period, so the output read -93 dBm. The transient now has a 4 ps ceiling
over the whole run, which costs about one minute of simulation.
