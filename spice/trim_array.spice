* ----------------------------------------------------------------------------
* trim_array.spice    Binary cap_cmim arrays of both integrators
* ----------------------------------------------------------------------------
* ZA is the Z node of the BP integrator (C1) and ZB that of the LP integrator
* (C2). One 5-bit code T4..T0 at 3.3 V sets both, so Q keeps its ratio while
* fo follows 1/C. A unit is 10.14 um square, 0.156 pF. Each segment's bottom
* plate goes to VMID through an NMOS scaled with the segment, so every segment
* has the same Ron C, 0.7 ns at ss and 85 C. An off segment floats, and its
* bottom plate and switch drain stay in series with it, so every code must be
* simulated. The code may change only while the capacitors are held.

.subckt trim_array ZA ZB VMID T4 T3 T2 T1 T0 VSS

* C1 array
XCFA      ZA  VMID  cap_cmim w=69.7u l=69.7u   $ fixed part, 7.30 pF: code 17 gives 10 pF with the off plates and wiring
XCA0_1    ZA  BA0   cap_cmim w=10.14u l=10.14u   $ segment 0, 1 unit
XCA1_1    ZA  BA1   cap_cmim w=10.14u l=10.14u   $ segment 1, 2 units
XCA1_2    ZA  BA1   cap_cmim w=10.14u l=10.14u
XCA2_1    ZA  BA2   cap_cmim w=10.14u l=10.14u   $ segment 2, 4 units
XCA2_2    ZA  BA2   cap_cmim w=10.14u l=10.14u
XCA2_3    ZA  BA2   cap_cmim w=10.14u l=10.14u
XCA2_4    ZA  BA2   cap_cmim w=10.14u l=10.14u
XCA3_1    ZA  BA3   cap_cmim w=10.14u l=10.14u   $ segment 3, 8 units
XCA3_2    ZA  BA3   cap_cmim w=10.14u l=10.14u
XCA3_3    ZA  BA3   cap_cmim w=10.14u l=10.14u
XCA3_4    ZA  BA3   cap_cmim w=10.14u l=10.14u
XCA3_5    ZA  BA3   cap_cmim w=10.14u l=10.14u
XCA3_6    ZA  BA3   cap_cmim w=10.14u l=10.14u
XCA3_7    ZA  BA3   cap_cmim w=10.14u l=10.14u
XCA3_8    ZA  BA3   cap_cmim w=10.14u l=10.14u
XCA4_1    ZA  BA4   cap_cmim w=10.14u l=10.14u   $ segment 4, 16 units
XCA4_2    ZA  BA4   cap_cmim w=10.14u l=10.14u
XCA4_3    ZA  BA4   cap_cmim w=10.14u l=10.14u
XCA4_4    ZA  BA4   cap_cmim w=10.14u l=10.14u
XCA4_5    ZA  BA4   cap_cmim w=10.14u l=10.14u
XCA4_6    ZA  BA4   cap_cmim w=10.14u l=10.14u
XCA4_7    ZA  BA4   cap_cmim w=10.14u l=10.14u
XCA4_8    ZA  BA4   cap_cmim w=10.14u l=10.14u
XCA4_9    ZA  BA4   cap_cmim w=10.14u l=10.14u
XCA4_10   ZA  BA4   cap_cmim w=10.14u l=10.14u
XCA4_11   ZA  BA4   cap_cmim w=10.14u l=10.14u
XCA4_12   ZA  BA4   cap_cmim w=10.14u l=10.14u
XCA4_13   ZA  BA4   cap_cmim w=10.14u l=10.14u
XCA4_14   ZA  BA4   cap_cmim w=10.14u l=10.14u
XCA4_15   ZA  BA4   cap_cmim w=10.14u l=10.14u
XCA4_16   ZA  BA4   cap_cmim w=10.14u l=10.14u

* C2 array
XCFB      ZB  VMID  cap_cmim w=69.7u l=69.7u   $ fixed part, 7.30 pF: code 17 gives 10 pF with the off plates and wiring
XCB0_1    ZB  BB0   cap_cmim w=10.14u l=10.14u   $ segment 0, 1 unit
XCB1_1    ZB  BB1   cap_cmim w=10.14u l=10.14u   $ segment 1, 2 units
XCB1_2    ZB  BB1   cap_cmim w=10.14u l=10.14u
XCB2_1    ZB  BB2   cap_cmim w=10.14u l=10.14u   $ segment 2, 4 units
XCB2_2    ZB  BB2   cap_cmim w=10.14u l=10.14u
XCB2_3    ZB  BB2   cap_cmim w=10.14u l=10.14u
XCB2_4    ZB  BB2   cap_cmim w=10.14u l=10.14u
XCB3_1    ZB  BB3   cap_cmim w=10.14u l=10.14u   $ segment 3, 8 units
XCB3_2    ZB  BB3   cap_cmim w=10.14u l=10.14u
XCB3_3    ZB  BB3   cap_cmim w=10.14u l=10.14u
XCB3_4    ZB  BB3   cap_cmim w=10.14u l=10.14u
XCB3_5    ZB  BB3   cap_cmim w=10.14u l=10.14u
XCB3_6    ZB  BB3   cap_cmim w=10.14u l=10.14u
XCB3_7    ZB  BB3   cap_cmim w=10.14u l=10.14u
XCB3_8    ZB  BB3   cap_cmim w=10.14u l=10.14u
XCB4_1    ZB  BB4   cap_cmim w=10.14u l=10.14u   $ segment 4, 16 units
XCB4_2    ZB  BB4   cap_cmim w=10.14u l=10.14u
XCB4_3    ZB  BB4   cap_cmim w=10.14u l=10.14u
XCB4_4    ZB  BB4   cap_cmim w=10.14u l=10.14u
XCB4_5    ZB  BB4   cap_cmim w=10.14u l=10.14u
XCB4_6    ZB  BB4   cap_cmim w=10.14u l=10.14u
XCB4_7    ZB  BB4   cap_cmim w=10.14u l=10.14u
XCB4_8    ZB  BB4   cap_cmim w=10.14u l=10.14u
XCB4_9    ZB  BB4   cap_cmim w=10.14u l=10.14u
XCB4_10   ZB  BB4   cap_cmim w=10.14u l=10.14u
XCB4_11   ZB  BB4   cap_cmim w=10.14u l=10.14u
XCB4_12   ZB  BB4   cap_cmim w=10.14u l=10.14u
XCB4_13   ZB  BB4   cap_cmim w=10.14u l=10.14u
XCB4_14   ZB  BB4   cap_cmim w=10.14u l=10.14u
XCB4_15   ZB  BB4   cap_cmim w=10.14u l=10.14u
XCB4_16   ZB  BB4   cap_cmim w=10.14u l=10.14u

* segment switches, W scaled with the segment
XSA0  BA0  T0  VMID  VSS  sg13_hv_nmos  w=1u  l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u   $ 4.5 kohm at ss and 85 C, 0.7 ns with one unit
XSA1  BA1  T1  VMID  VSS  sg13_hv_nmos  w=2u  l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XSA2  BA2  T2  VMID  VSS  sg13_hv_nmos  w=4u  l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XSA3  BA3  T3  VMID  VSS  sg13_hv_nmos  w=8u  l=0.45u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XSA4  BA4  T4  VMID  VSS  sg13_hv_nmos  w=16u l=0.45u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u  $ 0.28 kohm with the 2.5 pF MSB
XSB0  BB0  T0  VMID  VSS  sg13_hv_nmos  w=1u  l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XSB1  BB1  T1  VMID  VSS  sg13_hv_nmos  w=2u  l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XSB2  BB2  T2  VMID  VSS  sg13_hv_nmos  w=4u  l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XSB3  BB3  T3  VMID  VSS  sg13_hv_nmos  w=8u  l=0.45u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XSB4  BB4  T4  VMID  VSS  sg13_hv_nmos  w=16u l=0.45u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u

.ends trim_array
