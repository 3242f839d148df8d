* ----------------------------------------------------------------------------
* mode_gates.spice    Notch and all-pass changeover gates at X4
* ----------------------------------------------------------------------------
* r4 and r5 (HP, LP) sum at X4 in the notch mode and r7 and r8 (VIN, BP) in
* the all-pass mode. A resistor out of use is steered into a dummy of about
* the X4 input resistance instead of being opened, so that HP, LP, BP and VIN
* see the same loads in both modes and the mode change moves neither fo nor
* Q. Each pair shares one dummy, as it shares X4 when in use.
*
* Every gate is a transmission gate at VMID, sized from the wake switch (4u
* and 8u give 1.2 kohm at ss and -40 C), with its conductance scaled to its
* resistor so that Ron stays under 2 % of it. The gate into the dummy matches
* the gate into X4, so the resistor sees the same series Ron in both modes.
* SEL high, from the mode shifter, selects the all-pass mode. The driver
* ramps AP over about 50 ns and APB, from AP, about three times slower, so
* that every changeover makes its new path before it breaks the old one:
* through both NMOS on the way into the all-pass mode and both PMOS on the
* way back, with AP's gate fully on before APB's gate lets go. Simultaneous
* edges kicked LP by up to 10 mV, an APB as fast as AP by up to 10 mV with LP
* near its peak (the resistor end floated toward LP at ss_cold), and a fast
* AP by 4.5 mV of gate charge.

.subckt mode_gates R4E R5E R7E R8E X4 VMID SEL VDD VSS

* gate drivers
xmn1   SELB SEL  VSS  VSS  sg13_hv_nmos  w=1u  l=0.45u as=0.34p ad=0.34p ps=2.68u  pd=2.68u   $ light load on the shifter
xmp1   SELB SEL  VDD  VDD  sg13_hv_pmos  w=2u  l=0.4u  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmn2   AP   SELB VSS  VSS  sg13_hv_nmos  w=1u  l=6u    as=0.34p ad=0.34p ps=2.68u  pd=2.68u   $ about 50 ns edges, see above
xmp2   AP   SELB VDD  VDD  sg13_hv_pmos  w=2u  l=6u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmn3   APB  AP   VSS  VSS  sg13_hv_nmos  w=0.5u l=10u  as=0.17p ad=0.17p ps=1.68u  pd=1.68u   $ about 3x AP's ramp, so AP's gates are on before APB's let go; the model's longest L
xmp3   APB  AP   VDD  VDD  sg13_hv_pmos  w=1u  l=10u   as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* r4 (HP), 16 kohm
xmn4x  R4E  APB  X4   VSS  sg13_hv_nmos  w=20u l=0.45u ng=4 as=4.5p  ad=4.5p  ps=27.6u  pd=27.6u   $ 5x the wake switch, 1.6 % of r4 at ss, 85 C and fast rppd
xmp4x  R4E  AP   X4   VDD  sg13_hv_pmos  w=40u l=0.4u  ng=8 as=8.2p  ad=8.2p  ps=50.2u  pd=50.2u
xmn4d  R4E  AP   DN   VSS  sg13_hv_nmos  w=20u l=0.45u ng=4 as=4.5p  ad=4.5p  ps=27.6u  pd=27.6u   $ matches the gate into X4
xmp4d  R4E  APB  DN   VDD  sg13_hv_pmos  w=40u l=0.4u  ng=8 as=8.2p  ad=8.2p  ps=50.2u  pd=50.2u

* r5 (LP), 16 kohm
xmn5x  R5E  APB  X4   VSS  sg13_hv_nmos  w=20u l=0.45u ng=4 as=4.5p  ad=4.5p  ps=27.6u  pd=27.6u
xmp5x  R5E  AP   X4   VDD  sg13_hv_pmos  w=40u l=0.4u  ng=8 as=8.2p  ad=8.2p  ps=50.2u  pd=50.2u
xmn5d  R5E  AP   DN   VSS  sg13_hv_nmos  w=20u l=0.45u ng=4 as=4.5p  ad=4.5p  ps=27.6u  pd=27.6u
xmp5d  R5E  APB  DN   VDD  sg13_hv_pmos  w=40u l=0.4u  ng=8 as=8.2p  ad=8.2p  ps=50.2u  pd=50.2u

* r7 (VIN), 13 kohm
xmn7x  R7E  AP   X4   VSS  sg13_hv_nmos  w=24u l=0.45u ng=4 as=5.4p  ad=5.4p  ps=32.6u  pd=32.6u   $ 6x the wake switch, 1.7 % of r7 at ss, 85 C and fast rppd
xmp7x  R7E  APB  X4   VDD  sg13_hv_pmos  w=48u l=0.4u  ng=8 as=9.8p  ad=9.8p  ps=58.2u  pd=58.2u
xmn7d  R7E  APB  DA   VSS  sg13_hv_nmos  w=24u l=0.45u ng=4 as=5.4p  ad=5.4p  ps=32.6u  pd=32.6u
xmp7d  R7E  AP   DA   VDD  sg13_hv_pmos  w=48u l=0.4u  ng=8 as=9.8p  ad=9.8p  ps=58.2u  pd=58.2u

* r8 (BP), 5.3 kohm
xmn8x  R8E  AP   X4   VSS  sg13_hv_nmos  w=56u l=0.45u ng=8 as=12.6p ad=12.6p ps=71.4u  pd=71.4u   $ 14x the wake switch, 1.8 % of r8 at ss, 85 C and fast rppd
xmp8x  R8E  APB  X4   VDD  sg13_hv_pmos  w=112u l=0.4u ng=16 as=22.9p ad=22.9p ps=132.1u pd=132.1u
xmn8d  R8E  APB  DA   VSS  sg13_hv_nmos  w=56u l=0.45u ng=8 as=12.6p ad=12.6p ps=71.4u  pd=71.4u
xmp8d  R8E  AP   DA   VDD  sg13_hv_pmos  w=112u l=0.4u ng=16 as=22.9p ad=22.9p ps=132.1u pd=132.1u

* dummies of the X4 input resistance
xrdn   DN   VMID VSS  rppd  w=2u l=16u b=0                                                            $ 2.1 kohm, Rx of A4
xrda   DA   VMID VSS  rppd  w=2u l=16u b=0

.ends mode_gates
