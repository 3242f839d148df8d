trim_loop: stability of the two follower_trim loops
* ----------------------------------------------------------------------------
* trim_loop.sp    Middlebrook double injection at both trim sense inputs
* ----------------------------------------------------------------------------
* Each loop is broken between its trimmed line (VBP or VBN, with the OTA
* output, its decoupling and the shifter gates of all four CFOAs) and the
* replica shifter gate (VBPS or VBNS). The other loop stays closed. Tv, Ti
* and T are formed as in loop.sp.
.include spice/copquad.spice
.include benches/harness.spice
XDUT vin vmid lp bp hp notch en_l hold_l ap_l trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 rdy_l vdd vddl 0 hp vbn vbp vbns vbps copquad_core
.option num_threads=1 reltol=1e-4

VIN  vin_src  0  {vdd/2}
VEN  en_src   0  {vddl}
VHLD hold_src 0  0

* probes
VPRP vbps vbp  dc 0 ac 0
IPRP 0    vbps dc 0 ac 0
VPRN vbns vbn  dc 0 ac 0
IPRN 0    vbns dc 0 ac 0

.control
op

* P loop
alter vprp acmag=1
ac dec 40 1k 1G
let tv = -v(vbp)/v(vbps)
alter vprp acmag=0
alter iprp acmag=1
ac dec 40 1k 1G
let ia = -i(vprp)
let ti = -ia/(ia + 1)
let tp = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
alter iprp acmag=0

* N loop
alter vprn acmag=1
ac dec 40 1k 1G
let tv = -v(vbn)/v(vbns)
alter vprn acmag=0
alter iprn acmag=1
ac dec 40 1k 1G
let ia = -i(vprn)
let ti = -ia/(ia + 1)
let tn = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)

wrdata trim_loop.dat ac2.tp tn
.endc
.end
