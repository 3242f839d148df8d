# Isolated-well sg13_hv_nmos in Magic and netgen

## 1. Design

Every follower NMOS of the CFOA sits in its own p-well, isolated from the substrate by NBulay under a thick-oxide n-well ring and tied to the device's source. One such device is drawn in layout/isonmos/isonmos.tcl with the kit's Magic generators: an sg13_hv_nmos (w 4 um, l 1 um) whose guard ring is strapped to its source on Metal1, a deep n-well of 6.4 x 9.2 um with a 1.55 um HV n-well ring and its taps, and a substrate tap outside the ring. The cell measures 9.5 x 10.8 um (102.86 um²). layout/isonmos/match.sh draws it, extracts it with capacitance only and matches it against layout/isonmos/isonmos.spice, all in a build folder.

The ports are listed below.

| Port | Layer | Connects to |
|------|-------|-------------|
| D    | Metal1 | drain |
| G    | Metal1 | gate, both poly contacts |
| S    | Metal1 | source, guard ring and isolated p-well |
| VDD  | Metal1 | n-well ring and NBulay |
| VSS  | Metal1 | substrate tap |

## 2. How Magic sees the isolated well

Magic's IHP technology has a deep n-well type (dnwell), written to GDS as nBuLay (32/0). Its extraction takes the substrate to be p-well and empty well plane that no dnwell covers, so the p-well inside the ring becomes a net of its own. The transistor is extracted as sg13_hv_nmos with its body on that net, which is S here:

    X0 S G D S sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u

Magic extracts no isolbox device. The technology also gives no area or perimeter capacitance for NBulay or for the p-well and n-well junctions, so these junctions are missing from the extracted netlist. The kit's netgen setup has no isolbox entry either.

## 3. Results

Every run below used Magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8 with the kit's decks, and ngspice 45. The results are listed in the table.

| Run | Result |
|-----|--------|
| match.sh (Magic extraction, netgen with the kit's setup) | Circuits match uniquely: 1 device and 3 nets on each side. VDD and VSS are reported as disconnected nodes on both sides. |
| Same drawing with the dnwell erased | Magic warns that ports VSS and S are shorted, and netgen fails pin matching. The match therefore depends on the NBulay. |
| Schematic with the kit's isolbox added (S, VDD, VSS) | No match in netgen: 1 device against 2, and pin matching fails. |
| signoff extract, scratch configuration of kind analog | Matched. The netlist holds the transistor and capacitors of 1.20 fF (G-S), 0.92 fF (D-S), 0.77 fF (S-VDD) and 0.87 fF (VDD-VSS). |
| signoff run --only drc,lvs on that configuration | lvs passes (1 device and 5 ports match) and drc passes with no violation. Density and antenna rules were not run. The area is 102.86 um². |
| The kit's KLayout DRC on Magic's GDS, one thread, no density | 0 errors. The two fixes of section 5 were needed first. |
| The kit's KLayout LVS on Magic's GDS | The isolated p-well is a separate net and the transistor's body is S. A schematic without isolbox matches once its MOSFET is written as an M element. Written as XM1, the deck read an empty reference netlist. With an isolbox (D1) added, it does not match. |
| signoff with the isolbox in the schematic | extract refuses, because Magic can't extract the isolbox. lvs then goes through the kit's KLayout deck and fails with "XD1 uses isolbox, which is neither a defined subcircuit nor a device of the kit". The message is the same when the schematic names it D1. |

The kit's KLayout deck recognises an isolbox only under a Recog.diode ring (99/31) with an "isolbox" text (63/0), as its own PCell draws them. Magic's technology writes neither layer. When both were added by hand to a scratch copy of the GDS, the deck extracted an isolbox (a = 86.59 pm², p = 37.64 um), but its NBulay terminal lost the VDD name because the marker hides the ring's taps. The netlists still did not match, and this route was not followed further.

## 4. What the extracted netlist leaves out

The kit's isolbox model (ngspice, dio_tt, 27 C, w = 8.01 um and l = 10.81 um as drawn) gives the junction capacitances listed below. Magic extracts none of them and none of the diodes' leakage.

| Junction | Reverse bias | Capacitance |
|----------|--------------|-------------|
| isolated p-well to NBulay (S to VDD) | 1.65 V | 41 fF |
| NBulay to substrate (VDD to VSS) | 3.3 V | 16 fF |

Magic's 0.77 fF between S and VDD is coupling of wiring and diffusion, not the junction.

## 5. Generator problems

The kit's hvdeep_nwell_draw leaves the top and bottom ring taps 0.31 um wide in their middle. The ThickGateOx that Magic grows from them comes out 0.85 um wide on the top side, and the kit's deck reports TGO.f (0.86 um). Widening the taps alone then broke NW.e1 (0.62 um of n-well around the tap), so isonmos.tcl widens both taps and the ring inwards by 0.06 um.

sg13_hv_nmos_draw, called in the top cell, sets the device's FIXED_BBOX on that cell, and Magic then writes a prBoundary around the transistor only. isonmos.tcl removes the property.

## 6. Consequences for the CFOA layout

Magic can represent the isolated p-well, and netgen matches it, as long as the schematic holds only sg13_hv_nmos with its body on its source. xschem/cfoa.sch therefore carries no isolbox, since signoff would otherwise leave Magic for the KLayout deck, which refuses it.

Magic's netlist lacks about 40 fF on the source node (X or W) of every isolated follower, and the diodes' leakage, which belongs in the powered-down supply current. For the drawn CFOA, scripts/isolwells.py adds the junctions as capacitors to the simulated view, and the subcircuit cfoa_wells carries their leakage in the powerdown testbench (the note on the drawn CFOA, section 4).

LVS cannot prove that the ring is tied to VDD, because VDD reaches no device. It only proves that each p-well is apart from the substrate and on its source. `make rules` therefore follows the layout's connectivity from the VDD label to every NBulay and its ring, and isolwells.py refuses a well net that the schematic lacks (Copquad design review record, section 5, finding 23).

As drawn here, each well takes 8.0 x 10.8 um around a 4 um by 1 um device. Devices on one source could share a well, but the translinear pairs of the CFOA's followers sit on different sources, so every follower half in the drawn CFOA has a well of its own (the note on the drawn CFOA, section 3).
