offset: untrimmed LP output offset
* ----------------------------------------------------------------------------
* offset.sp    LP minus VMID with VIN at VMID
* ----------------------------------------------------------------------------
.include spice/copquad.spice
.include benches/harness.spice
XDUT vin vmid lp bp hp notch en_l hold_l ap_l trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 rdy_l vdd vddl 0 copquad
.option num_threads=1 reltol=1e-4

VIN  vin_src  0  {vdd/2}
VEN  en_src   0  {vddl}
VHLD hold_src 0  0

.control
op
let lp_offset_mv = 1000*(v(lp)-v(vmid))
print lp_offset_mv
.endc
.end
