loop: stability of the biquad loop, broken at the summer output
* ----------------------------------------------------------------------------
* loop.sp    Middlebrook double injection at W1
* ----------------------------------------------------------------------------
* VPRB sits between the summer output W1 and HP, IPRB injects into HP.
* Tv = -v(w1)/v(hp) with the voltage injected, Ti = -i(w1->hp)/i(into HP
* load) with the current injected, T = (Tv Ti - 1)/(Tv + Ti + 2).
.include spice/copquad.spice
.include benches/harness.spice
XDUT vin vmid lp bp hp notch en_l hold_l ap_l trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 rdy_l vdd vddl 0 w1 vbn vbp vbn vbp copquad_core
* The operating point failed at ff_wcs with the configuration's 10 uV vntol,
* so this AC-only bench takes 100 uV, which moves no loop figure.
.option num_threads=1 reltol=1e-4 vntol=1e-4

VIN  vin_src  0  {vdd/2}
VEN  en_src   0  {vddl}
VHLD hold_src 0  0
VPRB hp       w1 dc 0 ac 1
IPRB 0        hp dc 0 ac 0

.control
op
ac dec 40 10k 200Meg
let tv = -v(w1)/v(hp)
alter vprb acmag=0
alter iprb acmag=1
ac dec 40 10k 200Meg
let ia = -i(vprb)
let ti = -ia/(ia + 1)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
wrdata loop.dat t
.endc
.end
