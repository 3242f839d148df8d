psrr: supply rejection of the LP output
* ----------------------------------------------------------------------------
* psrr.sp    LP over VDD, enabled and released, 1 kHz to 100 MHz
* ----------------------------------------------------------------------------
* The harness's VDD gets its AC of 1 by alter, so that the supply keeps its
* corner value and the same 50 ohm feeds as every other bench. VIN and VMID
* carry no AC, and LP is taken against VMID, the ADC's reference.
.include spice/copquad.spice
.include benches/harness.spice
XDUT vin vmid lp bp hp notch en_l hold_l ap_l trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 rdy_l vdd vddl 0 copquad
.option num_threads=1 reltol=1e-4

VIN  vin_src  0  dc {vdd/2}
VEN  en_src   0  {vddl}
VHLD hold_src 0  0

.control
alter @vdd[acmag] = 1
save lp vmid vdd
ac dec 40 1k 100Meg
let lp_db = db(v(lp,vmid)/v(vdd))

* LP gain at 1 kHz, 1 MHz and the 25 MHz clock
* A meas that misses its point keeps the value that it had, so each one
* starts from a gain that no run can give and is checked after.
let lp_1k_db  = 1000
let lp_1m_db  = 1000
let lp_25m_db = 1000
meas ac lp_1k_db  find lp_db at=1k
meas ac lp_1m_db  find lp_db at=1Meg
meas ac lp_25m_db find lp_db at=25Meg
if lp_1k_db > 999 or lp_1m_db > 999 or lp_25m_db > 999
  echo "error: a rejection point is outside the sweep"
  quit 1
end

let psrr_1k_db  = -lp_1k_db
let psrr_1m_db  = -lp_1m_db
let psrr_25m_db = -lp_25m_db
print psrr_1k_db
print psrr_1m_db
print psrr_25m_db
wrdata psrr.dat v(lp,vmid) v(vdd)
.endc
.end
