RLC step after an enable edge for the settle.py test
* ----------------------------------------------------------------------------
* rlc_wake.sp    Series RLC step, the generator of wake.dat
* ----------------------------------------------------------------------------
* Run with "ngspice -b rlc_wake.sp" in this folder. The RLC has fo = 0.9597 MHz
* and zeta = 0.6091. The enable rises at 0.2 us and the LP step of -0.3 V starts
* 0.5 us later, both with 1 ns ramps.

.options num_threads=1

* sources
vmid vmid 0 dc 1.65
vs   src  vmid pwl(0 0.3 0.7u 0.3 0.701u 0)
ven  en_l 0    pwl(0 0 0.2u 0 0.201u 1.2)

* low pass across C
rl   src n1   20.2k
ll   n1  lp   2.75m
cl   lp  vmid 10p

.control
tran 1n 5u 0 10n
wrdata wake.dat v(lp,vmid) v(en_l)
.endc

.end
