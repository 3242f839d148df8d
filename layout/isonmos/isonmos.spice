* ----------------------------------------------------------------------------
* isonmos.spice    Isolated-well sg13_hv_nmos, the LVS reference
* ----------------------------------------------------------------------------
* VDD (n-well ring) and VSS (substrate tap) reach no device in Magic's
* extraction, so they stay unconnected here. The kit's isolbox is left out,
* because Magic extracts none and netgen would count it as a missing device.

.subckt isonmos D G S VDD VSS

* a mid-size thick-oxide device for the extraction trial, body on its own source
XM1 D G S S sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends isonmos
