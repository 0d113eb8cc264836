Device characterisation
=======================

Parvane is built from a handful of SKY130 devices: the pfet_01v8 input pair, the nfet_01v8_lvt mirror load and second stage M6, the pfet_01v8_lvt bias unit, the two nfet_01v8_lvt switches of the compensation network and the res_high_po unit of the divider and Rz. Each is checked here at every corner, at the size and current it has in ``circuits/ota.spice`` and ``circuits/bias.spice``. The pair has four fingers to a half and the mirror two fingers to a side. The root is one unit in full mode and four in LP mode. The tables were made when M5 was ten bias units and M7 48 on one line. M5 is now 40 fingers of 40/2.5 on a line of its own at a third of the unit density, and M7 24 units at twice the unit density, and the device bench was not rerun at those sizes. The headroom bench gives their margins and currents at every corner.

=============  =============  ==============  ============  ==========================================
device         type           W/L (um)        Id full (uA)  bias
=============  =============  ==============  ============  ==========================================
pair finger    pfet_01v8      75/1            12.5          VSD 0.3 V, body on source
pair half      pfet_01v8      4 x 75/1        50            four fingers in parallel, as the finger
mirror finger  nfet_01v8_lvt  20/8            25            diode-connected
M6             nfet_01v8_lvt  64/1            440           VDS 0.85 V
bias unit      pfet_01v8_lvt  40/2            10            diode-connected, body on source
Rz_a short     nfet_01v8_lvt  160/0.15, nf 8                gate at vdd, both ends at 0.73 V, body at 0
Cb switch      nfet_01v8_lvt  64/0.15, nf 4                 as the Rz_a short
resistor       res_high_po    1/14            10            body at 0
=============  =============  ==============  ============  ==========================================

Method
------

The device testbench (``benches/devices.sp``) holds one instance of each device at its drain current and drain voltage and prints gm, gm/Id, Vth and Vdsat from the model, with the gate voltage from the operating point. Each device sits in its own bias loop, in which a CCCS compares the drain current with an ideal bias current and sets the gate through a 1 GH choke, so the loop is closed at DC and open at 100 kHz. At that frequency a 1 F capacitor ties the gate to an AC source, and ``.noise`` referred to that source gives the drain current noise over gm as a gate voltage (nV/rtHz), with no noise from the bias path. The bench also prints ``vgs_match_mv``, which is VGS of M6 at 440 uA minus VGS of a mirror finger at 25 uA, because M6 is sized so that VGS6 equals VGS3 and any difference is a systematic offset. Each switch has 1 mV across its channel around 0.73 V, the highest level at which n1 rests in full mode (VGS6 at ss_cold), and its on-resistance (``switch_a_ron`` and ``switch_b_ron``) is that voltage divided by its current. The switches keep the finger count and diffusion areas of the schematic. In LP mode every bias current is a quarter of its full value, and the switches are unchanged. The sizes sit in ``.param`` lines at the top of the deck. The resistor testbench (``benches/resistor.sp``) drives one unit from an ideal 10 uA source, takes R from the DC voltage, and divides its 100 kHz noise by sqrt(4kTR) at the simulation temperature.

All figures below come from the schematic devices. They were made from the project root with the commands below, where each ``devices`` run covers all five corners and ``--at lp=1`` gives the LP mode::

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
tt       full  3693     8.4    0.482    0.696    188         5.0              -11.7
ss_cold  full  4149     9.4    0.543    0.727    160         4.4              -2.3
ss_hot   full  3234     7.3    0.454    0.710    222         5.8              -14.9
ff_cold  full  4210     9.6    0.501    0.683    158         4.4              -8.2
ff_hot   full  3289     7.5    0.412    0.664    219         5.7              -20.9
tt       LP    1629     14.8   0.482    0.572    106         4.8              16.2
ss_cold  LP    1799     16.4   0.543    0.616    90          4.1              20.1
ss_hot   LP    1458     13.3   0.454    0.570    126         5.6              18.7
ff_cold  LP    1813     16.5   0.501    0.573    90          4.1              14.6
ff_hot   LP    1472     13.4   0.412    0.526    124         5.6              13.1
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

The switches do not depend on the mode. The resistor noise ratio is 1.000 at every corner, so the kit's res_high_po makes 4kTR noise in ngspice and the divider can be budgeted as a plain resistor.

=======  ======================  =====================  ==============  ===============  ===========
corner   Rz_a short Ron (Ohm)    Cb switch Ron (Ohm)    resistor (Ohm)  noise (nV/rtHz)  noise ratio
=======  ======================  =====================  ==============  ===============  ===========
tt       10                      25                     4927            9.04             1.000
ss_cold  25                      63                     5435            8.72             1.000
ss_hot   28                      70                     5720            10.64            1.000
ff_cold  5                       14                     4168            7.63             1.000
ff_hot   8                       20                     4387            9.31             1.000
=======  ======================  =====================  ==============  ===============  ===========

What the numbers mean
---------------------

The pair runs at gm/Id 16.1 at tt, 18.5 at -20 C and 14.1 at 85 C, so a half gives 0.81 mS at tt and 0.70 mS at ss_hot, which clears the 0.65 mS needed in full mode (0.195 mS against 0.18 in LP mode). Note that ss and ff differ little for the pair and the lvt NMOS in this kit (Vth moves by 23 to 42 mV between them), and temperature sets most of their spread. The lvt PMOS of the bias unit is the exception, with a threshold 180 mV higher at ss than at ff. Its VSG is highest at ss_cold (0.756 V), and that corner sets how far IREF sits below the supply. The lvt mirror holds VGS3 between 0.685 and 0.729 V in full mode. A lower VGS3 gives the pair more VSD at the bottom of the input range (87.5 mV in), which is why the mirror is lvt.

We refer every noise term to the amplifier input. The pair gives the half noise times sqrt(2). For the mirror, the two fingers of a side halve a finger's noise power at the gate and the two sides double it again, so the mirror term is a finger's noise times gm3/gm1, which is 0.41 in full mode at every corner. The divider adds a unit's noise scaled by the square root of 3/4, since the tap sees three quarters of a unit. At ss_hot, the worst corner, that is 7.5 nV/rtHz from the pair, 6.7 from the mirror and 9.2 from the divider, or 13.6 nV/rtHz together. With 3 nV/rtHz allowed for M6 and the bias it comes to 13.9, which leaves about 4 nV/rtHz of the 18 nV/rtHz budget at 100 kHz. The divider is the largest single term. The mirror is still more flicker than thermal, at 1.7 times the (2/3)4kT/gm level, even with the lower flicker coefficients of the lvt NMOS (noia 9e41 and ef 1.2, against 2.5e42 and 0.84 for nfet_01v8). M6 shows 4.4 to 5.8 nV/rtHz at its own gate, which the first stage's gain makes negligible at the input. As a cross-check, ``signoff sim signoff/parvane.toml noise --at lp=0,1`` on the whole amplifier gives 13.5 nV/rtHz at ss_hot in full mode, close to the sum without the allowance.

In LP mode the mirror moves toward moderate inversion (gm/Id 5.8 to 11.1 at ss_hot) while the pair gains little, so gm3/gm1 rises to 0.71. The input noise then comes to about 22 nV/rtHz at ss_hot against the 30 nV/rtHz stretch limit, and the noise bench gives 21.4.

M6 at 64/1 cannot match the mirror in both modes at once. Its threshold is 52 to 58 mV above the mirror's because of its 1 um length, and that difference weighs more at the lower overdrive of LP mode. In full mode VGS6 is 2 to 21 mV below VGS3, and in LP mode it is 13 to 20 mV above. A rerun with ``--at m6_w=58`` centres full mode (-7 to +9 mV) but pushes LP mode to 21 to 26 mV, so 64 um is the width that balances the two modes at about 21 mV worst case. That difference reaches the input divided by the first stage's gain.

The switches are only on in full mode, and there n1 rests at VGS6, which the M6 table puts at 0.664 to 0.727 V. The bench therefore biases their channel at 0.73 V. The Rz_a short (160 um) and the Cb switch (64 um) give 25 and 63 Ohm at ss_cold and 28 and 70 Ohm at ss_hot, about half of their 55 and 147 Ohm limits. At the first widths (100 and 40 um) they gave 40 and 100 Ohm at 0.73 V and reached their limits at 0.76 V, which left n1 only 30 mV of room, so they were widened. The headroom testbench, with the switches in the circuit, gives 26 and 64 Ohm at ss_hot. Anything that raises n1 in full mode, such as a narrower M6 or more current into it, raises these figures first.
