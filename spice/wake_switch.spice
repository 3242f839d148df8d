* ----------------------------------------------------------------------------
* wake_switch.spice    Transmission gate holding an integrator at VMID
* ----------------------------------------------------------------------------
* The PMOS is twice the NMOS width, so their channel charges nearly cancel
* when ON and ONB switch together.

.subckt wake_switch A B ON ONB VDD VSS

xmn  A  ON   B  VSS  sg13_hv_nmos  w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u  pd=8.68u   $ 1.2 kohm with xmp over VMID +- 0.35 V at ss and -40 C
xmp  A  ONB  B  VDD  sg13_hv_pmos  w=8u l=0.4u  as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ carries the upper half of the range, cancels the NMOS charge

.ends wake_switch
