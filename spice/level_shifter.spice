* ----------------------------------------------------------------------------
* level_shifter.spice    1.2 V to 3.3 V shifter, safe low without VDDL
* ----------------------------------------------------------------------------
* Every device is sg13_hv. The input inverter on VDDL also uses thick oxide,
* because it still gives 6 uA/um (PMOS) and 27 uA/um (NMOS) at 1.08 V, ss and
* -40 C, and leaks 60 to 100 times less than sg13_lv at ff and 85 C.
*
* With VDDL absent both pull-downs are off and the latch alone cannot tell
* which state is safe. On a VDD ramp the wider xmp1 wins, so latch_yb comes
* up first. From a held unsafe state, LOST from the VDDL-loss detector pulls
* latch_y down, so Y ends low and YB high. Node safe does the same from the
* leakage of xmpl alone, which takes about 20 us at ff and 85 C and 4 ms at
* tt, and serves only as a backstop. While A is high, safe is held at VSS
* and draws leakage only.

.subckt level_shifter A LOST Y YB VDDL VDD VSS

* input inverter on VDDL
xmpi   input_bar  A          VDDL  VDDL  sg13_hv_pmos  w=1.5u l=0.4u  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u   $ 3x NMOS width, balances the weak PMOS at 1.08 V
xmni   input_bar  A          VSS   VSS   sg13_hv_nmos  w=0.5u l=0.45u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ drives one pull-down gate

* pull-downs
xmn1   latch_yb   A          VSS   VSS   sg13_hv_nmos  w=2u   l=0.45u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ 2.7x the current of xmp1 at ss and -40 C
xmn2   latch_y    input_bar  VSS   VSS   sg13_hv_nmos  w=2u   l=0.45u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ same as xmn1

* cross-coupled loads
xmp1   latch_yb   latch_y    VDD   VDD   sg13_hv_pmos  w=0.6u l=2u    as=0.204p ad=0.204p ps=1.88u  pd=1.88u   $ long, so the pull-downs win; wider than xmp2 to favour the safe state at power-up
xmp2   latch_y    latch_yb   VDD   VDD   sg13_hv_pmos  w=0.4u l=2u    as=0.136p ad=0.136p ps=1.48u  pd=1.48u   $ weaker side of the skew

* safe state without VDDL
xmng   safe       A          VSS   VSS   sg13_hv_nmos  w=0.5u l=1u    as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ long, leaks far less than xmpl
xmpl   safe       VDD        VDD   VDD   sg13_hv_pmos  w=8u   l=0.4u  as=2.72p  ad=2.72p  ps=16.68u pd=16.68u  $ held off, its leakage is the pull-up
xmns   latch_y    safe       VSS   VSS   sg13_hv_nmos  w=1u   l=0.45u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ pulls latch_y down against xmp2 as safe rises
xmnf   latch_y    LOST       VSS   VSS   sg13_hv_nmos  w=1u   l=0.45u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ same as xmns, driven by the VDDL-loss detector

* output inverters
xmpy   Y          latch_yb   VDD   VDD   sg13_hv_pmos  w=2u   l=0.4u  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ drives the gates of two wake switches
xmny   Y          latch_yb   VSS   VSS   sg13_hv_nmos  w=1u   l=0.45u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ balances xmpy
xmpyb  YB         latch_y    VDD   VDD   sg13_hv_pmos  w=2u   l=0.4u  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ same as xmpy
xmnyb  YB         latch_y    VSS   VSS   sg13_hv_nmos  w=1u   l=0.45u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ same as xmny

.ends level_shifter
