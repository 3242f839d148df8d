* ----------------------------------------------------------------------------
* trim_array.spice    Binary cap_cmim arrays of both integrators
* ----------------------------------------------------------------------------
* ZA is the Z node of the BP integrator (C1) and ZB that of the LP integrator
* (C2). One 5-bit code T4..T0 at 3.3 V sets both, so Q keeps its ratio while
* fo follows 1/C. A unit is 10.75 um square, 0.175 pF. Each segment's bottom
* plate goes to VMID through an NMOS scaled with the segment, so every segment
* has the same Ron C, under 1 ns at every corner (row trim_switch_tau). A
* small NMOS on the complementary bit shorts an off segment, so its bottom
* plate sits at the DC level of Z. A floating plate drifted towards ground, where the switch drain
* junction swung through zero bias and raised LP THD from -88 to -72 dBc.
* The off plates and junctions still load Z, so every code must be
* simulated. The code may change only while the capacitors are held.

.subckt trim_array ZA ZB VMID T4 T3 T2 T1 T0 T4B T3B T2B T1B T0B VSS

* C1 array
XCFA      ZA  VMID  cap_cmim w=68.1u l=68.1u   $ fixed part, 6.97 pF: code 17 gives 10 pF with the off plates and wiring
XCA0_1    ZA  BA0   cap_cmim w=10.75u l=10.75u   $ segment 0, 1 unit
XCA1_1    ZA  BA1   cap_cmim w=10.75u l=10.75u   $ segment 1, 2 units
XCA1_2    ZA  BA1   cap_cmim w=10.75u l=10.75u
XCA2_1    ZA  BA2   cap_cmim w=10.75u l=10.75u   $ segment 2, 4 units
XCA2_2    ZA  BA2   cap_cmim w=10.75u l=10.75u
XCA2_3    ZA  BA2   cap_cmim w=10.75u l=10.75u
XCA2_4    ZA  BA2   cap_cmim w=10.75u l=10.75u
XCA3_1    ZA  BA3   cap_cmim w=10.75u l=10.75u   $ segment 3, 8 units
XCA3_2    ZA  BA3   cap_cmim w=10.75u l=10.75u
XCA3_3    ZA  BA3   cap_cmim w=10.75u l=10.75u
XCA3_4    ZA  BA3   cap_cmim w=10.75u l=10.75u
XCA3_5    ZA  BA3   cap_cmim w=10.75u l=10.75u
XCA3_6    ZA  BA3   cap_cmim w=10.75u l=10.75u
XCA3_7    ZA  BA3   cap_cmim w=10.75u l=10.75u
XCA3_8    ZA  BA3   cap_cmim w=10.75u l=10.75u
XCA4_1    ZA  BA4   cap_cmim w=10.75u l=10.75u   $ segment 4, 16 units
XCA4_2    ZA  BA4   cap_cmim w=10.75u l=10.75u
XCA4_3    ZA  BA4   cap_cmim w=10.75u l=10.75u
XCA4_4    ZA  BA4   cap_cmim w=10.75u l=10.75u
XCA4_5    ZA  BA4   cap_cmim w=10.75u l=10.75u
XCA4_6    ZA  BA4   cap_cmim w=10.75u l=10.75u
XCA4_7    ZA  BA4   cap_cmim w=10.75u l=10.75u
XCA4_8    ZA  BA4   cap_cmim w=10.75u l=10.75u
XCA4_9    ZA  BA4   cap_cmim w=10.75u l=10.75u
XCA4_10   ZA  BA4   cap_cmim w=10.75u l=10.75u
XCA4_11   ZA  BA4   cap_cmim w=10.75u l=10.75u
XCA4_12   ZA  BA4   cap_cmim w=10.75u l=10.75u
XCA4_13   ZA  BA4   cap_cmim w=10.75u l=10.75u
XCA4_14   ZA  BA4   cap_cmim w=10.75u l=10.75u
XCA4_15   ZA  BA4   cap_cmim w=10.75u l=10.75u
XCA4_16   ZA  BA4   cap_cmim w=10.75u l=10.75u

* C2 array
XCFB      ZB  VMID  cap_cmim w=68.1u l=68.1u   $ fixed part, 6.97 pF: code 17 gives 10 pF with the off plates and wiring
XCB0_1    ZB  BB0   cap_cmim w=10.75u l=10.75u   $ segment 0, 1 unit
XCB1_1    ZB  BB1   cap_cmim w=10.75u l=10.75u   $ segment 1, 2 units
XCB1_2    ZB  BB1   cap_cmim w=10.75u l=10.75u
XCB2_1    ZB  BB2   cap_cmim w=10.75u l=10.75u   $ segment 2, 4 units
XCB2_2    ZB  BB2   cap_cmim w=10.75u l=10.75u
XCB2_3    ZB  BB2   cap_cmim w=10.75u l=10.75u
XCB2_4    ZB  BB2   cap_cmim w=10.75u l=10.75u
XCB3_1    ZB  BB3   cap_cmim w=10.75u l=10.75u   $ segment 3, 8 units
XCB3_2    ZB  BB3   cap_cmim w=10.75u l=10.75u
XCB3_3    ZB  BB3   cap_cmim w=10.75u l=10.75u
XCB3_4    ZB  BB3   cap_cmim w=10.75u l=10.75u
XCB3_5    ZB  BB3   cap_cmim w=10.75u l=10.75u
XCB3_6    ZB  BB3   cap_cmim w=10.75u l=10.75u
XCB3_7    ZB  BB3   cap_cmim w=10.75u l=10.75u
XCB3_8    ZB  BB3   cap_cmim w=10.75u l=10.75u
XCB4_1    ZB  BB4   cap_cmim w=10.75u l=10.75u   $ segment 4, 16 units
XCB4_2    ZB  BB4   cap_cmim w=10.75u l=10.75u
XCB4_3    ZB  BB4   cap_cmim w=10.75u l=10.75u
XCB4_4    ZB  BB4   cap_cmim w=10.75u l=10.75u
XCB4_5    ZB  BB4   cap_cmim w=10.75u l=10.75u
XCB4_6    ZB  BB4   cap_cmim w=10.75u l=10.75u
XCB4_7    ZB  BB4   cap_cmim w=10.75u l=10.75u
XCB4_8    ZB  BB4   cap_cmim w=10.75u l=10.75u
XCB4_9    ZB  BB4   cap_cmim w=10.75u l=10.75u
XCB4_10   ZB  BB4   cap_cmim w=10.75u l=10.75u
XCB4_11   ZB  BB4   cap_cmim w=10.75u l=10.75u
XCB4_12   ZB  BB4   cap_cmim w=10.75u l=10.75u
XCB4_13   ZB  BB4   cap_cmim w=10.75u l=10.75u
XCB4_14   ZB  BB4   cap_cmim w=10.75u l=10.75u
XCB4_15   ZB  BB4   cap_cmim w=10.75u l=10.75u
XCB4_16   ZB  BB4   cap_cmim w=10.75u l=10.75u

* segment switches, W scaled with the segment
XSA0  BA0  T0  VMID  VSS  sg13_hv_nmos  w=1.25u l=0.45u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u  $ 16 times the MSB switch's Ron, same Ron C
XSA1  BA1  T1  VMID  VSS  sg13_hv_nmos  w=2.5u l=0.45u ng=1 as=0.85p ad=0.85p ps=5.68u  pd=5.68u
XSA2  BA2  T2  VMID  VSS  sg13_hv_nmos  w=5u   l=0.45u ng=1 as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
XSA3  BA3  T3  VMID  VSS  sg13_hv_nmos  w=10u  l=0.45u ng=2 as=3.4p  ad=1.7p  ps=21.36u pd=10.68u
XSA4  BA4  T4  VMID  VSS  sg13_hv_nmos  w=20u  l=0.45u ng=4 as=5.1p  ad=3.4p  ps=32.04u pd=21.36u  $ about 0.3 kohm at ss and 85 C with the 2.8 pF MSB
XSB0  BB0  T0  VMID  VSS  sg13_hv_nmos  w=1.25u l=0.45u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u
XSB1  BB1  T1  VMID  VSS  sg13_hv_nmos  w=2.5u l=0.45u ng=1 as=0.85p ad=0.85p ps=5.68u  pd=5.68u
XSB2  BB2  T2  VMID  VSS  sg13_hv_nmos  w=5u   l=0.45u ng=1 as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
XSB3  BB3  T3  VMID  VSS  sg13_hv_nmos  w=10u  l=0.45u ng=2 as=3.4p  ad=1.7p  ps=21.36u pd=10.68u
XSB4  BB4  T4  VMID  VSS  sg13_hv_nmos  w=20u  l=0.45u ng=4 as=5.1p  ad=3.4p  ps=32.04u pd=21.36u

* off-segment shorts, DC only: the segment itself couples the plate to Z
XKA0  ZA  T0B  BA0   VSS  sg13_hv_nmos  w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u   $ weakly on at ss and 3.0 V, enough to hold the plate's DC level
XKA1  ZA  T1B  BA1   VSS  sg13_hv_nmos  w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XKA2  ZA  T2B  BA2   VSS  sg13_hv_nmos  w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XKA3  ZA  T3B  BA3   VSS  sg13_hv_nmos  w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XKA4  ZA  T4B  BA4   VSS  sg13_hv_nmos  w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XKB0  ZB  T0B  BB0   VSS  sg13_hv_nmos  w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XKB1  ZB  T1B  BB1   VSS  sg13_hv_nmos  w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XKB2  ZB  T2B  BB2   VSS  sg13_hv_nmos  w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XKB3  ZB  T3B  BB3   VSS  sg13_hv_nmos  w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XKB4  ZB  T4B  BB4   VSS  sg13_hv_nmos  w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u

.ends trim_array
