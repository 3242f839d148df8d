RLC biquad outputs for the biquad_ac.py test
* ----------------------------------------------------------------------------
* rlc_biquad.sp    Series RLC sweep, the generator of ac.dat and ac_ap.dat
* ----------------------------------------------------------------------------
* Run with "ngspice -b rlc_biquad.sp" in this folder. Each output is a series
* RLC with its own element next to VMID: fo = 0.9597 MHz, Q = 0.8209. The LP
* here is not inverting, unlike the biquad's.

.options num_threads=1

* sources
vmid vmid 0   dc 1.65
vin  vin  vmid dc 0 ac 1

* low pass across C
rl   vin n1   20.2k
ll   n1  lp   2.75m
cl   lp  vmid 10p

* band pass across R
lb   vin n2   2.75m
cb   n2  bp   10p
rb   bp  vmid 20.2k

* high pass across L
ch   vin n3   10p
rh   n3  hp   20.2k
lh   hp  vmid 2.75m

* notch across L and C
rn   vin notch 20.2k
ln   notch n4  2.75m
cn   n4  vmid  10p

* all-pass as VIN minus twice the BP, with LP and BP as above
bap  ap   vmid v = v(vin, vmid) - 2*v(bp, vmid)

.control
ac dec 20 1k 100meg
wrdata ac.dat v(lp,vmid) v(bp,vmid) v(hp,vmid) v(notch,vmid) v(vin,vmid)
wrdata ac_ap.dat v(lp,vmid) v(bp,vmid) v(ap,vmid) v(vin,vmid)
.endc

.end
