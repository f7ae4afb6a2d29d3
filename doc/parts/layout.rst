.. ============================================================================
.. layout.rst  drawn slicer pair, datasheet section
.. ============================================================================

Slicer pair layout
==================

1. Floorplan
------------

The slicer pair is drawn by one Magic batch script, layout/slicer_pair.tcl, which make layout runs into
build/layout/slicer_pair.gds. Every device comes from the PDK's own Magic generators (nfet_01v8, nfet_01v8_lvt,
pfet_01v8, res_high_po_0p35 and cap_mim_m3_1), each with its own guard ring, and is placed at coordinates that the
script's row lists fix. The devices stand in eleven rows. Between two rows lies a channel of metal 3 tracks, each
terminal drops to its net's track on metal 2, and nets that use more than one channel are joined by metal 4
spines. Every PMOS group shares one n-well, and every ring is tied to vss or vdd. All ports are labelled on their
metal 3 tracks in the top cell.

The +h1 slicer fills the left half and the -h1 slicer is its mirror image about the vertical centre line. The
centre column holds the DAC reference mirror, the trim reference servo (replica, dividers, amplifier and pass
device), the select pass gates, the mux and the decision latch. The rows are listed below from the bottom.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Row
     - Each slicer
     - Centre column
   * - units_a to units_c
     - Binary DAC sources as unit fingers (w 0.42 um, l 2 um), a dummy unit at each end of every row
     - Reference mirror (44 units) and replica source (52 units), dummy units at the ends
   * - steering
     - Twelve steering switches
     - Replica source, dummy units
   * - input_n
     - inn side of the StrongARM: in_n in two halves with dummies, trim_n, neut_n, pre_di_p, half of the tail
     - None
   * - latch
     - Latch pairs, precharge of out_n and out_p, the four output buffers
     - None
   * - input_p
     - inp side, mirrored about the latch row: in_p, trim_p, neut_p, pre_di_n, the other half of the tail
     - None
   * - nmos, pmos
     - Output latch, keepers and code inverters
     - Servo amplifier and pass device, select, mux, decision latch and its driver
   * - resistors
     - Trim loads (12 um)
     - Sense and replica dividers (four series pieces of 49 um each), replica loads
   * - capacitors
     - Hold capacitors (10 x 10 um)
     - DAC decoupling, Miller and top-to-vdd capacitors

The figure below is rendered by make plots-layout (scripts/plot_layout.py) from the GDS of make layout.

.. image:: ../img/slicer_pair_layout.png
   :width: 100%

2. Matching and symmetry
------------------------

The two slicers are exact mirror images, so their clock and input routes are equal in length. The clock spine lies
on the centre line and the two input spines 2.4 um either side of it. Each slicer's clock tracks end at a spine of
their own beside the centre column, and only the channel that also serves the centre column carries the clock
across. Switching nets (clocks, the tail, set and reset, outputs, select and mux) keep two empty tracks, or 2.4 um
of spine, from the inputs and from the StrongARM's own nodes.

Within each slicer the StrongARM core is mirror-symmetric about the latch row. The devices of the inp side drain
into the channel above the latch row and those of the inn side into the channel below it, so out_n, di_n and one
tail track stay in the upper channel and out_p, di_p and the other in the lower one. The latch devices of the two
sides stand next to each other, the cross-coupled device of each pair turned upside down so that its gate reaches
the other side's channel. The input pairs are split into two halves, grouped with the trim and neutralisation
devices of their side and a dummy at each end of the group. The pair is mirrored about the latch row rather than
laid out as a common centroid, so a vertical gradient shows as offset and is trimmed by the DAC.

Each binary DAC bit is a group of unit fingers: bit 5 in four groups of eight, bit 4 in two, spread over the three
unit rows so that the large bits sit on both sides of the smaller ones. The trim loads and the hold capacitors of
each slicer stand side by side in the same rows.

Not drawn or not checked: density fill, antenna rules, wiring resistance (extraction is capacitance only), and a
common-centroid arrangement across rows.

3. Ports
--------

The ports are labelled on metal 3 in the top cell, in the order below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Port
     - Use
   * - inp, inn
     - CTLE output, shared by both slicers and the servo's sense divider
   * - clk
     - Slicer clock, high to evaluate
   * - sel, force_en, force_val
     - Mux select (the other path's decision) and the forced value
   * - code_p0 to code_p5, code_m0 to code_m5
     - Trim codes of the +h1 and -h1 slicers
   * - ibias_dac
     - DAC unit current into the reference mirror
   * - dec
     - Decision latch output
   * - vdd, vss
     - Supply and ground (vss also ties the substrate)

4. Sign-off figures
-------------------

The figures below come from signoff run -j 2 signoff/slicer_pair.toml on the GDS of make layout.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Check or figure
     - Value
     - Source
   * - DRC (KLayout deck and Magic full rules)
     - 0 errors
     - drc
   * - LVS (Magic and Netgen)
     - match
     - lvs
   * - slicer_pair.area_um2
     - 48459 um2 (226.5 x 213.9 um)
     - lvs
   * - slicer_pair.wiring_fF
     - 1934.6 fF
     - pex
   * - Layout fault steer_to_wrong_trim
     - caught by lvs
     - faults

The estimated wire loads of the schematic (kit capacitors) were taken out when the block was drawn. The table
below sets each against the wiring that signoff extract finds on the same net, which includes coupling to every
other net.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Net
     - Estimated load removed
     - Extracted wiring
   * - clk
     - 5 fF (mim 1.6 x 1.6 um)
     - 83.6 fF
   * - hi, lo
     - 3 fF each (mim 1.2 x 1.2 um)
     - 41.7 and 34.5 fF
   * - pick
     - 3 fF (mim 1.2 x 1.2 um)
     - 20.9 fF
   * - top
     - 5 fF (mim 1.6 x 1.6 um)
     - 173.5 fF

5. Decision setup, schematic against extracted
----------------------------------------------

The schematic figures come from signoff sim signoff/slicer_pair.toml pair --schematic at each corner, and the
extracted ones from the same run as section 4. Bench pair (benches/pair.sp) runs the pair alone with a poly-resistor
DAC bias, the CTLE's 400 ohm source and input spine, a clock from two inverters (the last sized as the clock
buffer's output stage, 4 and 15 um), and dec loaded with its route, the other pair's select and a deserialiser's
capture latch. It bisects each slicer's threshold at codes 32 and 31 to 0.2 mV, then times the mux output against
the closing clock edge with the input 10 mV either side of that threshold. The results are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Schematic setup slack
     - Extracted setup slack
     - Extracted thresholds (+h1, -h1)
   * - tt
     - 283.8 ps
     - not measured
     - +20.0, +18.1 mV
   * - ss_hot
     - 194.1 ps
     - not measured
     - +17.1, +15.9 mV
   * - ff_cold
     - 340.1 ps
     - not measured
     - +21.3, +18.8 mV

On the extracted pair neither slicer's decision follows the +-10 mV square wave at any corner (at ff_cold only the
-h1 slicer's falling decision is timed, at 35.3 ps), so row decision_setup stays open. The output and integrating
nodes carry 8.5 to 10.7 fF of wiring, and with it the precharge of the low side through its integrating node takes
the whole 500 ps low phase. The previous decision then still holds about 60 mV on the output nodes when the next
evaluation starts. The extracted netlist of an earlier layout (12.5 fF on the integrating nodes) follows a +-30 mV
wave, and follows the +-10 mV wave with the four precharge devices of each slicer twice as wide (decks run by hand,
not kept). A tighter hand-wired core or wider precharge devices will be needed.
