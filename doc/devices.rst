Device characterisation
=======================

Parvane is built from a handful of SKY130 devices: the pfet_01v8 input pair, the nfet_01v8_lvt mirror load and second stage M6, the pfet_01v8_lvt bias unit, the two nfet_01v8_lvt switches of the compensation network and the res_high_po_5p73 segment of the divider. Each is checked here at every corner, at the size and current it has in ``circuits/ota.spice``, ``circuits/bias.spice`` and ``circuits/divider.spice``. The pair has four fingers to a half and the mirror two fingers to a side. The root is one unit in full mode and four in LP mode. The load M7 is 48 fingers of the unit's 40/2 at the unit's 10 uA, so the bias unit's table also describes a finger of M7, apart from its larger VSD. M6 takes M7's 480 uA less the 43 uA that the divider draws at 0.85 V out. That is 437 uA in full mode and 77 uA in LP mode, because the divider's current does not scale with the mode. The bench does not hold the tail M5 (40 fingers of 40/2.5 at a third of the unit density) or the LP units of the root (40/1.8). The headroom bench gives M5's margins and the currents at every corner.

=============  =================  =================  ============  ==========================================
device         type               W/L (um)           Id full (uA)  bias
=============  =================  =================  ============  ==========================================
pair finger    pfet_01v8          75/1               12.5          VSD 0.3 V, body on source
pair half      pfet_01v8          4 x 75/1           50            four fingers in parallel, as the finger
mirror finger  nfet_01v8_lvt      20/8               25            diode-connected
M6             nfet_01v8_lvt      64/1               437           VDS 0.85 V, 77 uA in LP mode
bias unit      pfet_01v8_lvt      40/2               10            diode-connected, body on source
Rz_a short     nfet_01v8_lvt      160/0.15, nf 8                   gate at vdd, both ends at 0.73 V, body at 0
Cb switch      nfet_01v8_lvt      64/0.15, nf 4                    as the Rz_a short
divider unit   res_high_po_5p73   3 x 5.73/27.79     43            three segments in series, body at 0
=============  =================  =================  ============  ==========================================

Method
------

The device testbench (``benches/devices.sp``) holds one instance of each device at its drain current and drain voltage and prints gm, gm/Id, Vth and Vdsat from the model, with the gate voltage from the operating point. Each device sits in its own bias loop, in which a CCCS compares the drain current with an ideal bias current and sets the gate through a 1 GH choke, so the loop is closed at DC and open at 100 kHz. At that frequency a 1 F capacitor ties the gate to an AC source, and ``.noise`` referred to that source gives the drain current noise over gm as a gate voltage (nV/rtHz), with no noise from the bias path. The bench also prints ``vgs_match_mv``, which is VGS of M6 at 437 uA minus VGS of a mirror finger at 25 uA, because M6 is sized so that VGS6 equals VGS3 and any difference is a systematic offset. Each switch has 1 mV across its channel around 0.73 V, the highest level at which n1 rests in full mode (VGS6 at ss_cold), and its on-resistance (``switch_a_ron`` and ``switch_b_ron``) is that voltage divided by its current. The switches keep the finger counts and diffusion areas of xsa and xsb in the schematic. In LP mode every bias current is a quarter of its full value, M6's current is M7's quarter less the divider's unchanged 43 uA, and the switches are unchanged. The sizes sit in ``.param`` lines at the top of the deck. The resistor testbench (``benches/resistor.sp``) drives one divider unit, three res_high_po_5p73 segments of 27.79 um in series, from an ideal 43 uA source, takes R from the DC voltage, and divides its 100 kHz noise by sqrt(4kTR) at the simulation temperature.

All figures below come from the kit's device models, with no layout, at the sizes and currents above. They were made from the project root with the commands below, on the present circuits, where each ``devices`` run covers all five corners and ``--at lp=1`` gives the LP mode::

    signoff sim signoff/parvane.toml devices
    signoff sim signoff/parvane.toml devices --at lp=1
    signoff sim signoff/parvane.toml resistor

Results
-------

Input pair
~~~~~~~~~~

The half columns are the four-finger half at 50 uA (12.5 uA in LP mode). Its gm/Id and VSG are those of one finger.

=======  ====  =======  =====  ===========  =======  ==========  ===============  ============  ====================
corner   mode  gm (uS)  gm/Id  \|Vth\| (V)  VSG (V)  Vdsat (mV)  noise (nV/rtHz)  half gm (uS)  half noise (nV/rtHz)
=======  ====  =======  =====  ===========  =======  ==========  ===============  ============  ====================
tt       full  201      16.1   1.035        1.042    82          9.2              805           4.59
ss_cold  full  232      18.5   1.120        1.134    74          8.0              927           4.02
ss_hot   full  176      14.1   0.957        0.957    93          10.5             704           5.27
ff_cold  full  233      18.6   1.097        1.110    73          8.0              930           4.02
ff_hot   full  177      14.1   0.933        0.931    93          10.5             707           5.27
tt       LP    54       17.4   1.035        0.960    57          14.3             217           7.15
ss_cold  LP    63       20.1   1.120        1.064    50          12.4             251           6.18
ss_hot   LP    49       15.6   0.957        0.864    66          16.6             195           8.30
ff_cold  LP    63       20.1   1.097        1.039    49          12.4             251           6.18
ff_hot   LP    49       15.6   0.933        0.839    65          16.6             195           8.29
=======  ====  =======  =====  ===========  =======  ==========  ===============  ============  ====================

Mirror load
~~~~~~~~~~~

=======  ====  =======  =====  =======  =======  ==========  ===============
corner   mode  gm (uS)  gm/Id  Vth (V)  VGS (V)  Vdsat (mV)  noise (nV/rtHz)
=======  ====  =======  =====  =======  =======  ==========  ===============
tt       full  168      6.7    0.427    0.708    240         13.7
ss_cold  full  192      7.7    0.485    0.729    207         11.7
ss_hot   full  145      5.8    0.397    0.725    281         16.3
ff_cold  full  193      7.7    0.448    0.691    206         11.7
ff_hot   full  146      5.8    0.360    0.685    279         16.2
tt       LP    78       12.5   0.427    0.556    129         19.5
ss_cold  LP    88       14.0   0.485    0.596    111         16.6
ss_hot   LP    69       11.1   0.397    0.551    151         23.1
ff_cold  LP    88       14.1   0.448    0.558    111         16.6
ff_hot   LP    70       11.2   0.360    0.513    151         23.0
=======  ====  =======  =====  =======  =======  ==========  ===============

Second stage M6
~~~~~~~~~~~~~~~

The last column is ``vgs_match_mv``, with the mirror finger at the same corner and mode.

=======  ====  =======  =====  =======  =======  ==========  ===============  ================
corner   mode  gm (uS)  gm/Id  Vth (V)  VGS (V)  Vdsat (mV)  noise (nV/rtHz)  VGS6 - VGS3 (mV)
=======  ====  =======  =====  =======  =======  ==========  ===============  ================
tt       full  3681     8.4    0.482    0.695    187         5.0              -12.5
ss_cold  full  4135     9.5    0.543    0.726    160         4.4              -3.0
ss_hot   full  3223     7.4    0.454    0.709    221         5.8              -15.8
ff_cold  full  4195     9.6    0.501    0.682    158         4.4              -9.0
ff_hot   full  3278     7.5    0.412    0.663    218         5.7              -21.8
tt       LP    1265     16.4   0.482    0.549    93          5.1              -6.7
ss_cold  LP    1393     18.1   0.543    0.595    79          4.4              -0.7
ss_hot   LP    1133     14.7   0.454    0.545    110         6.0              -6.9
ff_cold  LP    1402     18.2   0.501    0.552    78          4.4              -6.0
ff_hot   LP    1142     14.8   0.412    0.501    109         6.0              -12.2
=======  ====  =======  =====  =======  =======  ==========  ===============  ================

Bias unit
~~~~~~~~~

=======  ====  =======  =====  ===========  =======  ==========  ===============
corner   mode  gm (uS)  gm/Id  \|Vth\| (V)  VSG (V)  Vdsat (mV)  noise (nV/rtHz)
=======  ====  =======  =====  ===========  =======  ==========  ===============
tt       full  115      11.5   0.470        0.597    146         12.4
ss_cold  full  133      13.3   0.652        0.756    122         10.6
ss_hot   full  107      10.7   0.448        0.581    158         14.0
ff_cold  full  123      12.3   0.471        0.597    137         11.0
ff_hot   full  101      10.1   0.266        0.422    174         14.3
tt       LP    39       15.7   0.470        0.496    86          18.6
ss_cold  LP    44       17.7   0.652        0.668    72          15.8
ss_hot   LP    37       14.6   0.448        0.473    95          21.2
ff_cold  LP    43       17.1   0.471        0.503    80          16.4
ff_hot   LP    35       14.1   0.266        0.308    104         21.6
=======  ====  =======  =====  ===========  =======  ==========  ===============

Switches and resistor
~~~~~~~~~~~~~~~~~~~~~

The switches do not depend on the mode. The unit column is one divider unit of three segments. Its noise ratio is 1.000 at every corner, so the kit's res_high_po_5p73 makes 4kTR noise in ngspice and the divider can be budgeted as a plain resistor.

=======  ====================  ===================  ==========  ===============  ===========
corner   Rz_a short Ron (Ohm)  Cb switch Ron (Ohm)  unit (Ohm)  noise (nV/rtHz)  noise ratio
=======  ====================  ===================  ==========  ===============  ===========
tt       10                    25                   4941        9.05             1.000
ss_cold  25                    63                   5497        8.77             1.000
ss_hot   28                    70                   5793        10.70            1.000
ff_cold  5                     14                   4137        7.60             1.000
ff_hot   8                     20                   4359        9.29             1.000
=======  ====================  ===================  ==========  ===============  ===========

What the numbers mean
---------------------

The pair runs at gm/Id 16.1 at tt, 18.5 at -20 C and 14.1 at 85 C, so a half gives 0.81 mS at tt and 0.70 mS at ss_hot, which clears the 0.65 mS needed in full mode (0.195 mS against 0.18 in LP mode). Note that ss and ff differ little for the pair and the lvt NMOS in this kit (Vth moves by 23 to 42 mV between them), and temperature sets most of their spread. The lvt PMOS of the bias unit is the exception, with a threshold 180 mV higher at ss than at ff. Its VSG is highest at ss_cold (0.756 V), and that corner sets how far IREF sits below the supply. The lvt mirror holds VGS3 between 0.685 and 0.729 V in full mode. A lower VGS3 gives the pair more VSD at the bottom of the input range (87.5 mV in), which is why the mirror is lvt.

We refer every noise term to the amplifier input. The pair gives the half noise times sqrt(2). For the mirror, the two fingers of a side halve a finger's noise power at the gate and the two sides double it again, so the mirror term is a finger's noise times gm3/gm1, which is 0.41 in full mode at every corner. The divider adds a unit's noise scaled by the square root of 3/4, since the tap sees three quarters of a unit. At ss_hot, the worst corner, that is 7.5 nV/rtHz from the pair, 6.7 from the mirror and 9.3 from the divider, or 13.6 nV/rtHz together. With 3 nV/rtHz allowed for M6 and the bias it comes to 14.0, which leaves about 4 nV/rtHz of the 18 nV/rtHz budget at 100 kHz. The divider is the largest single term. The mirror is still more flicker than thermal, at 1.7 times the (2/3)4kT/gm level, even with the lower flicker coefficients of the lvt NMOS (noia 9e41 and ef 1.2, against 2.5e42 and 0.84 for nfet_01v8). M6 shows 4.4 to 6.0 nV/rtHz at its own gate, which the first stage's gain makes negligible at the input. As a cross-check, the noise bench on the whole amplifier with every leaf extracted gives 13.56 nV/rtHz at ss_hot in full mode, close to the sum without the allowance (``signoff sim signoff/parvane.toml loop closed_loop settle noise_density noise psrr --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at lp=0,1 --samples 0 -j 2``, on the present circuits).

In LP mode the mirror moves toward moderate inversion (gm/Id 5.8 to 11.1 at ss_hot) while the pair gains little, so gm3/gm1 rises to 0.71. The input noise then comes to about 22 nV/rtHz at ss_hot against the 30 nV/rtHz stretch limit, and the noise bench gives 21.8.

M6's threshold is 52 to 58 mV above the mirror's because of its 1 um length. In full mode, at 437 uA, VGS6 is 3.0 to 21.8 mV below VGS3, the most at ff_hot. In LP mode M6 carries 77 uA, well under a quarter of its full current, because the divider's 43 uA does not scale, and VGS6 is 0.7 to 12.2 mV below VGS3. A rerun with ``--at m6_w=58`` (``signoff sim signoff/parvane.toml devices --at m6_w=58`` and the same with ``--at lp=1``) brings full mode to -8.3 to +7.7 mV and LP mode to -5.5 to +4.9 mV, so on this bench a narrower M6 would now centre both modes. It would also raise n1, which the switches below feel first, and the width has not been changed. The difference reaches the input divided by the first stage's gain.

The switches are only on in full mode, and there n1 rests at VGS6, which the M6 table puts at 0.663 to 0.726 V. The bench therefore biases their channel at 0.73 V. The Rz_a short (160 um) and the Cb switch (64 um) give 25 and 63 Ohm at ss_cold and 28 and 70 Ohm at ss_hot, about half of their 55 and 147 Ohm limits. At the first widths (100 and 40 um) they gave 40 and 100 Ohm at 0.73 V and reached their limits at 0.76 V, which left n1 only 30 mV of room, so they were widened. The headroom testbench, with the switches in the circuit, gives at most 29.0 and 72.8 Ohm at the crossings (slow NMOS, fast PMOS, -20 C and 1.62 V, in ``make crossings``). Anything that raises n1 in full mode, such as a narrower M6 or more current into it, raises these figures first.
