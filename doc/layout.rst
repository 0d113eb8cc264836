Layout
======

Parvane is drawn as one macro, ``parvane``, of four leaves, each drawn by its own Magic Tcl script from the kit's device generators: ``layout/ota.tcl`` (the core), ``layout/bias.tcl``, ``layout/divider.tcl`` and ``layout/mode.tcl``. The drawing procedures that every script uses (a rectangle, a via array, a generator call and its placement, a labelled pin, a tap ring, and the tap columns and met2 band vias of a row of 40 um fingers, which the core's load array and the bias's VBT diode share) are in ``layout/draw.tcl``. ``layout/parvane.tcl`` reads the four leaves' GDS, places them, joins their supplies to two rings, wires the nets between them by hand and labels the seven pins. ``make layout`` runs every script in batch Magic and writes ``build/gds/`` and the LEF abstract ``build/lef/parvane.lef``, none of which is committed, so CI draws the macro from source on every run. Every device is placed by coordinates and every wire is a hand-written path. There is no router.

.. figure:: macro.png

   The macro, generated from ``build/gds/parvane.gds`` by ``make layout-plot`` (``layout/plot.py``, KLayout in batch with the kit's layer colours). The core fills the upper right, with its load array at the top and the MIM array of its compensation standing over the load's right part, M7. The bias stands in the left column, the divider's row of 23 segments fills the bottom strip under the core, and the mode driver sits in the pocket below the compensation cell's switches. LP, LPB, VPARK and EN run from the bias to the core or the mode driver in the narrow strip between the divider and the core's mirror, and INP, LP and EN cross the divider to their pins at the bottom edge.

The macro
---------

The macro is 200 by 180 um (36,000 um2, the ``parvane.area_um2`` figure of ``signoff run signoff/parvane_macro.toml``), the size the plan allows. The bias, the divider and the mode driver are drawn in the macro's own coordinates and placed at its origin, and the core is placed with its origin at (87.2, 51.0) um. The core takes 52% of the area, and the divider 18% (its ``parvane_divider.area_um2`` figure of 6,447 um2 covers its ring and its OUT and FB wiring). M7's 48 fingers cost the macro no height, because the MIM array moved onto them (see The core, Floorplan), and the core now ends 15 um short of the right ring, so a strip 15 um wide is free above the mode driver. The 20 um that a macro of 200 by 200 um would add above the core are not used.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Item
     - Placement
     - Why
   * - core parvane_ota
     - Upper right, x 38.5 to 179.2 and y 40.0 to 174.0 um
     - The other leaves go where the core's pins face: VBT at the load array's left edge, INN at the pair's left end, LP and LPB under the compensation switches.
   * - bias parvane_bias
     - Left column, x 5.5 to 38.0 um, over the full height
     - Its VBT diode stands level with M5's two rows, so VBT joins the load's strap by one metal1 bridge. VBP leaves at the top.
   * - divider parvane_divider
     - The bottom strip, its ring from x 39.1 to 182.8 and y 2.0 to 35.3 um, with FB's climb in the pocket left of the mirror up to y 45
     - The one place in the macro with room for 23 segments of 5.73 by 27.79 um. Its bottom heads lie under the two rings.
   * - mode parvane_mode
     - In the pocket below the compensation cell, x 157.5 to 193.8 and y 40.5 to 60.0 um
     - LPB and ENB rise straight into the core's pins above it, and EN leaves for the bias under the other buses.
   * - supplies
     - A VSS ring (outside) and a VDD ring (inside) on met4, 2 um wide. Each leaf brings its supplies to met3 pieces at its edge, and short met3 straps with via3 join them to the rings. The core joins VDD through six straps from its load array's top band. Its mirror's VSS line joins a met3 bus under the mirror at three points, and the bus comes down to the VSS ring over the divider's left dummy, 3.3 um wide for the core's 0.6 mA.
     - Met4 rings leave met3 free to carry the signals out under them. The core's VSS current stays off the divider's own VSS straps, which reach the ring apart from it (see The leaves).
   * - pins
     - The seven pins in the table below, labelled in the top cell in the order of ``circuits/parvane.spice``. VDD and VSS are pieces of their rings on met4, and the other five are met3 at the edges.
     - A chip's power grid straps onto the two ring pieces from met5, and its signals reach the other pins on met3 from outside the rings.

The LEF abstract gives each pin its direction and use as the table has them, and the extents are its own. The supply pins end at the ring's via3s on either side. EN sits 10 um left of LP, so the two static control pins can be reached together.

.. list-table::
   :header-rows: 1
   :widths: 12 12 16 30 30

   * - Pin
     - Layer
     - Edge
     - Extent (um)
     - Direction and use
   * - VDD
     - met4
     - top side of the inner ring
     - x 90.9 to 104.1, y 175.5 to 177.5
     - inout, power
   * - VSS
     - met4
     - bottom side of the outer ring
     - x 81.9 to 171.2, y 0 to 2.0
     - inout, ground
   * - INP
     - met3
     - bottom
     - x 126.2 to 127.2
     - input, analog
   * - OUT
     - met3
     - top
     - x 136.0 to 140.0
     - output, analog
   * - IREF
     - met3
     - bottom
     - x 8.0 to 9.0
     - inout, analog
   * - LP
     - met3
     - bottom
     - x 174.25 to 175.25
     - input, signal
   * - EN
     - met3
     - bottom
     - x 164.25 to 165.25
     - input, signal

The wiring between the leaves is:

- VBT: one metal1 bridge from the bias's VBT strap onto the load's, at y 120 um.
- VBP: met3 across the top of the load array at y 161.5 um, 1.6 um above the MIM array's top edge, and down through via2 and via1 onto the load's VBP strap at its right edge, where neither OUT's nor VDD's met2 bands cross it.
- OUT: one via3 from the foot of the core's OUT trunk onto the divider's met3, which rises from the top of its column 4 straight below the trunk, and met3 from the trunk's pad above the MIM array straight up to the pin. The trunk crosses VBP on met4 inside the core.
- FB: met3 from the divider's tap up the gap between its columns -5 and -4 and left above its ring, then metal2 up the pocket left of the mirror to INN (the divider draws it up to y 45 um).
- LP, LPB, VPARK and EN (the mode driver's output, ``en_gate`` in the top level): short met4 stubs from the bias's right edge at the heights where they leave it (y 15.5 to 30.0 um), met3 risers over the divider's left dummy, and 0.5 um met4 tracks in the strip between the divider and the mirror, EN lowest at y 37.25 um, then LP, VPARK and LPB at 0.8 um steps. VPARK lies between the two mode lines, whose opposite edges at a change of mode kick it by about equal amounts. LP and VPARK climb on met3 beside the OUT trunk to the core's pins, and LP meets the mode driver's output on met3. LPB climbs on met4 and crosses over the mode driver on met3 to its LPB line. EN climbs on met3 at x 172 um into the mode driver's EN output.
- ENB (``enb_gate``): a met2 stub from the mode driver's ENB line onto the core's ENB pin, 10 um left of LPB's.
- INP: met3 from the core's pin down to the bottom edge, 0.3 um wide where it crosses the divider, over the 0.48 um gap between its columns 2 and 3.
- IREF leaves the bias on met3 to the bottom edge. LP and EN come up from their pins on met3 into the mode driver's LP_IN and EN_IN. They cross the divider, LP over the right dummy and EN on 0.3 um over the gap between columns 8 and 9, and step aside to those places just above the pin and just above the divider's ring.

Wiring outside the leaves
~~~~~~~~~~~~~~~~~~~~~~~~~

Each figure is a net's capacitance in the macro's extraction less its capacitance in the leaves' own extractions, from ``signoff extract`` of each configuration and the ``awk`` sum given under The core, Extracted wiring (C only). The budgets are the plan's and hold FB's and OUT's wiring outside the core, the divider's own included, so the notes give that figure too. OUT's budget costs 1 to 2 degrees of phase margin. FB's budget was set to keep the tap's pole above 1 GHz with its 3.7 kOhm. The divider's bodies now carry about 20 fF each to the substrate, which the kit's model holds and the extraction does not, so they set the tap's pole and FB's wiring adds little to it. With them the full-mode phase margin is 70.1 degrees at tt and 67.5 at ff_cold, against 72.0 and 69.1 with the divider of two 1.41 um halves a unit (``signoff sim signoff/parvane.toml loop --corner tt,ff_cold --at lp=0,1``, extracted leaves, before and after).

.. list-table::
   :header-rows: 1
   :widths: 15 17 17 51

   * - Net
     - Outside the leaves (fF)
     - Budget (fF)
     - Note
   * - fb
     - 7.9
     - 30
     - 71.8 fF in all, 44.1 of it INN inside the core and 19.9 in the divider, so 27.7 fF outside the core. Most of the divider's part is the three heads on the tap and the 58 um jumper to string e.
   * - OUT
     - 11.5
     - 150
     - 685.4 fF in all, 670.7 of it inside the core and 3.2 in the divider, so 14.7 fF outside the core
   * - vbp
     - 15.1
     -
     - mostly the met3 run across the load array, to VDD
   * - vbt
     - 3.2
     -
     -
   * - vpark
     - 29.1
     -
     - 12.5 fF to LP's track and 11.6 to LPB's on either side of it
   * - lp_gate, lpb_gate
     - 33.1, 30.5
     -
     - static
   * - en_gate
     - 23.3
     -
     - static, the 131 um track, 13.4 fF of it to VSS and 11.7 to LP's track
   * - enb_gate
     - 0.2
     -
     - static
   * - EN
     - 5.0
     -
     - the pin's met3 run up to the mode driver
   * - INP
     - 11.1
     -
     - the met3 run from the pair to the bottom edge

n1 and d1 stay inside the core. The macro's function row (below) is the run that holds the wiring between the leaves at every corner, ff_cold among them, where the phase margin is least.

The leaves
----------

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Leaf
     - Placement and wiring
     - Why
   * - bias
     - The ten 40/2 lvt units, four of them the VBP diode xdl, form one row of single fingers at a 2.9 um pitch in one VDD well, vertical as M5's and M7's are: xdl, xb1, xr1, xr0, xb2, xr2, xr3, xdl, xdl, xdl. All four fingers of xdl feed VBP's met2 line at y 80 um, which runs the row's length to VBP's met3 riser at the right edge. Each unit's drain runs straight down on metal1 into its cascode, and the five cascodes stand below their units, each in its own well on its source. The VBPC diode xbc shares the row's well. The nine unit switches form one row at the lower right, the three NMOS first and then the six PMOS in their own well, over four met2 gate lines. A VSS ring at the bottom holds xnm1 and xnp and then the mirror xnr, xnt and xnl, all in one orientation with their diffusion tops level. xnl is two 8/4 fingers round a drain in the middle, and the ring reaches x 34.5 um to hold them. The VBT diode xdt is two rows of six 40/2.5 fingers level with the load's rows, and the filter resistor xrf stands in the left column. The two MIM units lie over xdt with their bottom plates on VDD.
     - The root centroid sits on the line unit xb2, so the root, the replica and the line unit see the same gradient. xdl's end fingers give the replica and the root units a neighbour of their own size on both sides, so the row needs no dummies and kept its width when xdl grew from two fingers to four. xdt matches M5's finger, orientation and rows, and xdl runs at M7's 10 uA a finger. Four fingers at 40 uA have twice the gm of two at the same density, which halves VBP's time constant on M7's 33 pF of gate, and mode_recovery at ss_hot reads 326 ns against 799 ns with two (``signoff sim signoff/parvane.toml mode_change --corner ss_hot``, extracted leaves). A single 16 um finger of xnl would not fit the ring's height.
   * - divider
     - 23 vertical res_high_po_5p73 segments, 27.79 um long, in one row at the generator's 6.21 um pitch inside a VSS ring, with a dummy at each end tied to the ring. Columns -4 to 4 hold R1 to R3, nine segments in series from OUT at the top of column 4 to the tap at the bottom of column -4. R4 is two strings of six in parallel, string d on columns -5 to -10 and string e on columns 5 to 10, each from the tap out to VSS at the row's end. Neighbours join on metal1 at alternate ends, and a 1 um met2 jumper below the ring takes the tap to string e. String d's VSS runs on met3 along the bottom edge to x 82 um before it meets the ring, and string e's meets it below its own column.
     - Every segment is the same, so the ratio holds at every corner. R4 has four times a top unit's area because the gain is three times as sensitive to it, which makes the gain's sigma 0.0024 on the kit's cards. Both legs centre on the row's middle, so a linear gradient leaves the ratio alone. No metal crosses a working segment, and the core's VSS current stays off string d's strap. The jumper adds 1.8 Ohm to R4, 0.04%, which the capacitance-only extraction does not show.
   * - mode
     - Four minimum inverters side by side at a 5 um pitch in one substrate ring, EN's pair (xmn3/xmp3, then xmn4/xmp4) left of LP's, the PMOS in one n-well with one tap strip. LP_IN and EN_IN come up on met3 from the bottom edge, LPB and ENB leave upward on met2, LP leaves left on met3, and EN runs down on met2 under LP to a met3 pad at the bottom edge.
     - The EN pair repeats the LP pair's drawing, and the driver kept its outline.

Shutdown devices
~~~~~~~~~~~~~~~~

EN low opens the reference switch xen, the three pull-ups take ref, VBT and VBP to VDD, and xcl clamps n1 to VSS. The devices are drawn from the kit's generators like the rest and wired by hand. The capacitances are from ``signoff extract`` of each leaf's configuration with the ``awk`` sum under The core, Extracted wiring (C only).

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Device
     - Placement and wiring
     - Why
   * - xen (bias)
     - Two 5/0.5 lvt fingers in the lower left of the bias's VSS ring, between xnp and the mirror's xnr. The outer columns meet on a metal1 bar below the fingers and reach the IREF pin's met3 stub through met2. The middle column feeds ref through met2, and ref climbs the left edge on met3 to the root's gate line, the cascode drains and the filter resistor's head, the line that carried IREF before the switch came in. The gate pads are joined on metal1, and EN leaves them on met2 at y 15.5 um over the mirror to the bias's right edge.
     - A single 10 um finger with its gate contact does not fit the 10.5 um left between the ring's bottom strip and the VPARK pair. The ring's bottom strip is the switch's tap, 1 um away. The IREF pin now touches xen alone, 3.6 fF of wiring in the bias.
   * - xur, xut, xul (bias)
     - One row of 1/0.15 fingers at y 42 um, right of the last cascode, in an n-well that joins the root row's from below, whose bottom tap strip is 5 um away. The sources drop to a met2 VDD line that ends on the VDD strap at the right edge. xur's drain rises on met2 onto the cascodes' ref line at y 44.5 um, xut's runs left on met2 at y 40.2 um to VBT's met3, and xul's lands on VBP's met3, which passes straight over it. EN reaches the gate bar on met3 beside VBP from its line at y 15.5 um.
     - Each pull-up sits beside the line it pulls. EN's met3 runs 0.4 um from VBP's for 28 um and puts 3.0 fF between them, which matters only at EN's edges. EN carries 10.7 fF inside the bias.
   * - xcl (core)
     - In a guard ring of its own at (64.5, 8.6) um in the core's frame, 14 um right of the OUT trunk, with its drain under n1's met2 line and one via1 onto it. The source goes down on metal1 to the VSS line from the compensation cell's rail. ENB runs on metal1 under n1's climb into the compensation cell to the ENB pin at x 81.5 um, 10 um left of LPB's.
     - n1 gains only the via and the drain and reads 77.9 fF against 77.4 before (budget 100). Of the 0.5 fF, 0.33 fF is to ENB and the rest to VSS, and n1's 3.9 fF to OUT is unchanged. ENB carries 2.5 fF inside the core.

The core
--------

.. figure:: layout.png

   The drawn core, generated from ``build/gds/parvane_ota.gds`` by ``make layout-plot`` (``layout/plot.py``, KLayout in batch with the kit's layer colours). The load array fills the top, with M5's two blocks on its left and M7's two blocks on its right under the MIM array of Cc. The input pair is below it, the mirror with M6 at the bottom, and Rz with the switches of Cc at the lower right.

Floorplan
~~~~~~~~~

The core is 141 by 134 um (18,857 um2, the ``parvane_ota.area_um2`` figure of ``signoff run signoff/parvane_ota.toml``). M7 is 48 fingers of 40/2 at the unit density, 10 uA a finger, which keeps its VSD margin over Vdsat at 1.35 V out at 85 C and 1.62 V. The second block of 12 fingers in each row widened the load array by 28.6 um, so we moved the MIM array of Cc from the core's right edge onto M7's blocks, where met3 is free. The core came out 15 um narrower instead of 29 um wider, and the macro kept its height. A third row of M7's fingers was the other way to draw them, but it needs 41.5 um more height, and the macro may grow by only 20 um. The core was 156 by 134 um with M7 at twice the unit density and the MIM array beside the load, and 139 by 134 um before M5 moved to a line of its own at a third of the unit density.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Group
     - Placement
     - Why
   * - pair M1/M2
     - Two columns either side of a gate channel, D A B B A D beside D B A A B D (A on INN, B on INP, D a dummy with every terminal on tail). Each schematic finger of 75/1 is drawn as two 37.5 um fingers round a shared drain. The pair has its own n-well with a tap ring on tail.
     - Common centroid against gradients. Folding keeps each drain strip between its own gates, which took d1 from 109 fF to 73 fF of wiring.
   * - mirror M3/M4 and M6
     - One row D A B B A D of 20/8 lvt fingers (A the diode M3, B the output M4), M6 as four 16/1 fingers at the row's end, all inside one VSS tap ring.
     - d1 and n1 see the same wiring, and VGS6 tracks VGS3.
   * - M5 and M7
     - One VDD n-well, two rows of M5 10, M5 10, M7 12, M7 12, with M5's fingers 40/2.5 and M7's 40/2, all in the same orientation, and an n-tap column beside every block. M5's gate bars end short of M7's and join on VBT at the left edge, M7's join on VBP at the right edge, and OUT's met2 bands run over M7's blocks alone.
     - OUT stays off M5's gate. M5 sits over the pair, so tail runs straight up into both rows. No diffusion is more than 15 um from a tap.
   * - Cc
     - Eleven MIM units in three columns (Ca twice, then Cb) over M7's two blocks, from x 13.3 to 68.7 um and y 40.0 to 108.4 um in the core's frame. Each column's bottom plates (met3, on OUT) reach the load's OUT bands through via2 in the plates' edge strip, 0.15 um clear of the MIM. An m4 bar under the array joins the Ca columns' top plates, and na2 reaches it on met3 under the OUT trunk. nb2 rises on m4 from xrb into Cb.
     - Over M7, met3 is free, and the bottom plates face M7's own drains, VDD and VBP but no tail band, because the array keeps 1.7 um from the end of M5's tail bands. The bottom plates stay on OUT, so the plates' parasitic capacitance sits on the low-impedance side.
   * - Rz and the switches of Cc
     - One row of xsp, xrb, xsb, xra1, xra2 and xsa along the n1 edge, right of the OUT trunk and below the free corner right of the load array.
     - n1 stays short.
   * - shutdown clamp xcl
     - Below the compensation cell, right of the OUT trunk, on n1's line (see The leaves, Shutdown devices).
     - n1 gains one via and no wiring near OUT.

tail runs straight up from the pair on two met3 straps into the tail bands of both rows. n1 runs on met2 from the mirror to the compensation cell's bottom edge, away from OUT, and OUT climbs a 2 um met4 trunk from M6 between the pair and the compensation cell, then on up the gap between the second and third MIM columns, where it lies on the second column's bottom-plate strip. Above the array the trunk ends on a met3 pad for the macro's pin. INP and INN leave the pair as mirror images of each other. Every port is labelled on metal in the top cell, ENB among them, and so are tail, d1 and n1.

Extracted wiring
~~~~~~~~~~~~~~~~

The schematic used to carry estimated wire loads of 15 to 20 fF on n1, d1, tail and OUT. They were removed when the core was drawn, because the extraction now supplies them. The table gives each net's extracted capacitance to every other net, from ``signoff extract signoff/parvane_ota.toml parvane_ota``, summed over the capacitors of ``build/extracted/parvane_ota.spice`` with::

    awk '/^C/ {c[$2] += $4; c[$3] += $4} END {for (n in c) print n, c[n]*1e15}' build/extracted/parvane_ota.spice

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 14 46

   * - Net
     - Estimate (fF)
     - Extracted (fF)
     - Budget (fF)
     - Largest parts
   * - n1
     - 15
     - 77.9
     - 100
     - tail 24.0, INP 16.8, VSS 14.4, nb1 10.5
   * - d1
     - 15
     - 72.9
     - 100
     - VSS 25.5, tail 24.0, INN 16.8
   * - tail
     - 15
     - 549.7
     -
     - VSS 170.1 (the pair's well), VBT 143.9, VDD 143.6, OUT 0.4
   * - INN
     -
     - 44.1
     -
     - tail 21.3, d1 16.8 (INP likewise)
   * - OUT
     - 20
     - 670.7
     - 200
     - VDD 238.5, na2 191.2, VBP 138.8, nb2 72.5, VSS 24.0
   * - VBP
     -
     - 415.2
     -
     - VDD 251.7, OUT 138.8
   * - VBT
     -
     - 390.7
     -
     - VDD 222.8, tail 143.9, OUT 1.2

n1 and d1 are within their budgets. OUT is not, for two reasons:

- 264 fF of it is to na2 and nb2, inside the MIM units. The kit's Magic rules extract the met4 top-plate strap over the met3 bottom plate as 22.7 fF of wiring for every 15.8 um unit, even for one bare unit from the generator. In silicon the MIM's own top plate lies between the two and the MIM model already holds that capacitance, so the extraction counts it twice and overstates Cc by about 5%. We left it in, because it errs on the slow side.
- The remaining 407 fF is mostly the load array under the MIM array. M7's 24 drain columns, each 40 um of li beside its gate poly, put 109 fF between OUT and VBP. The MIM's bottom plates add 151 fF to VDD, where they lie over the load's met2 VDD bands, and 30 fF to VBP over M7's gate poly. The drain columns carry met1 only over their middle 8 um to keep their part down, at the cost of a few millivolts of li drop at the fingers' far ends off M7's headroom, which the C-only extraction does not show. What is left is set by the 48 fingers that M7's 480 uA needs at the unit density.

The array's parts are the difference against the same core drawn without the array (the ``place parvane_ota_cap`` line left out, and two met3 bridges from the OUT bands onto the trunk in its place), both extracted by Magic alone with ``extract all`` and ``ext2spice cthresh 0``, outside CI. The array's left edge also lies within Magic's 8 um fringe halo of M5's last fingers and the end of its tail bands, which puts 1.1 fF between OUT and VBT and 0.4 fF between OUT and tail. Against the 104 fF of OUT on VBP that set the second harmonic while VBP still fed M5 (Linearity, Where the second harmonic came from), both are small.

OUT's pull on VBP does no harm now, because VBP feeds M7 alone and the bias feeds it one way. M5's own drain columns put 144 fF between tail and VBT, which costs 0.9 dB of SNDR at tt and 394.5 kHz (Linearity, Where the second harmonic came from).

Against the 2 pF sampling capacitor and the divider, the real part adds about 20% to the output load. With the extraction, the full-mode crossover at ss_hot falls from 4.17 to 3.97 MHz and the phase margin from 74.4 to 74.1 degrees (``signoff sim signoff/parvane.toml loop --corner ss_hot``, with and without ``--schematic``), so we took no further step. The extraction holds no wire resistance (``parasitics = "c"``).

Checks
------

Each leaf has a configuration of its own that lists it alone, with its layout and schematic, and signoff runs KLayout's DRC deck and Magic's full rules on it (zero errors), extracts it with Magic (capacitance only), matches it with Netgen and simulates its own row on the extraction, with the other leaves from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 28 18 54

   * - Configuration
     - Area (um2)
     - Row on the extraction
   * - ``signoff/parvane_ota.toml``
     - 18,857
     - phase_margin at tt, ss_hot and ff_cold, both modes (33 devices and 11 ports in LVS)
   * - ``signoff/parvane_bias.toml``
     - 5,463
     - startup at tt, ss_cold and ff_hot, both modes (35 devices and 9 ports in LVS)
   * - ``signoff/parvane_divider.toml``
     - 6,447
     - noise_full at tt, ss_hot and ff_cold, and our own closed_loop_gain in both modes, which LVS cannot stand in for because it does not compare resistor bodies
   * - ``signoff/parvane_mode.toml``
     - 708
     - bandwidth_low at tt, ss_hot and ff_cold (8 devices and 8 ports in LVS)
   * - ``signoff/parvane_macro.toml``
     - 36,000
     - function at all five corners in both modes, on one extraction of the whole macro through the harness (97 devices and 7 ports in LVS). It also checks the LEF abstract against the layout.

With every leaf extracted, the supply current with EN low reads 0.032 uA at tt in full mode and 0.033 uA in LP mode (``signoff sim signoff/parvane.toml shutdown --corner tt``, 0.030 and 0.031 uA on the schematic with ``--schematic``), against 0.020 uA before xdl and xnl doubled. OUT settles within 1 mV 0.71 us after EN rises in full mode and 1.59 us after it in LP mode at ss_cold (``signoff sim signoff/parvane.toml wake --corner ss_cold``).

The whole circuit's configuration, ``signoff/parvane.toml``, gives every leaf its layout, so every locked row of the specification is simulated with all four leaves extracted at all five corners. The loop bench opens the loop between the leaves and never places the top, so the wiring between the leaves reaches the phase margin only through the budgets above. The figures are in the README.

Planted faults
--------------

Each fault is a patch that signoff applies to a copy of the project, which then redraws the layout with ``make -B layout``.

.. list-table::
   :header-rows: 1
   :widths: 24 50 26

   * - Fault
     - Slip
     - Caught by
   * - ``mirror_diode_strap``
     - The metal1 strap that makes M3 a diode is left out of ``layout/ota.tcl``.
     - LVS of ``signoff/parvane_ota.toml``
   * - ``bias_root_unit``
     - The fourth root unit is left out, in ``circuits/bias.spice`` and as a dummy in ``layout/bias.tcl`` alike, so LVS still matches and the extraction holds the slip.
     - slew_current_low in ``signoff/parvane.toml``
   * - ``divider_unit_width``
     - The twelve segments of the bottom unit take the 2.85 um cell at the length for 5.73 um, in the schematic and the script alike.
     - closed_loop_gain in ``signoff/parvane.toml``
   * - ``bias_mode_buses``
     - The heights of the LP and LPB buses that leave the bias are written the wrong way round in ``layout/parvane.tcl``, so the bias selects its units for the wrong mode.
     - LVS of ``signoff/parvane_macro.toml``
   * - ``shutdown_pullup_pin``
     - The pull-up xur has its drain on the IREF pin instead of ref, in ``circuits/bias.spice`` and ``layout/bias.tcl`` alike, so with EN low the reference sink draws its 10 uA from VDD through xur. In the patched copy of ``signoff run signoff/parvane.toml --only faults`` the shutdown bench at tt reads 10.8 uA in full mode and 10.6 uA in LP mode, against 0.032 and 0.033 uA as drawn.
     - shutdown_current in ``signoff/parvane.toml``
