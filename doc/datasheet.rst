======================================
KETLD linear modulator driver lane
======================================

1 Description
=============

KETLD is one lane of a linear differential driver for an optical modulator,
built on IHP SG13G2. It takes 400 mVppd from a 50 ohm source and drives
1.5 Vppd of 28 GBd PAM4 into an on-chip 50 ohm load and 100 fF of modulator
on each side, from a single 3.0 V supply (2.85 V to 3.15 V) over 0 C to
85 C. The output stage is a linearized breakdown-voltage doubler: a
degenerated pair (Q1, Q2) under a cascode pair (Q3, Q4) whose bases are
driven in antiphase by a second, inverting pair (Q5, Q6), so that the output
swing is shared across the two npn13G2 devices of each side. A 5-bit current
DAC sets the tail of the inverting pair and with it the antiphase drive.
Each output's 50 ohm load hangs from VCC through a lumped shunt-peaking
coil. Four lanes side by side form the array of section 9.

The topology follows the conference paper on the linearity of the
breakdown voltage doubler against the cascode, which analyses the doubler's
harmonic cancellation and reports a four-channel 130 nm SiGe BiCMOS linear
modulator driver of 2.5 Vppd at 60 GBd PAM4 and 480 mW a channel (the copy
held by the project has lost its title line, authors and venue, so it is
cited by its content and sections). It is called the BVD linearity paper
below.

An offset loop holds the output's mid-point. The outputs are sensed through
a 2 MHz filter, an error amplifier integrates the difference on 9.6 pF, and
a correction pair steers up to 1 mA between the pre-driver's two loads. The
loop crosses unity at 0.17 MHz to 0.31 MHz with about 94 degrees of phase
margin, so it acts well below the 3.4 MHz line spacing of a 28 GBd PRBS13Q
pattern and holds still over any pattern the lane is specified for. The
loop takes the lane's mismatch offset, 45 mV of sigma at the output before
it (design failures, section 36), down to 4.7 mV (section 5.3). A source's
DC offset is cancelled the same way.

Two static pins, SW1 and SW0, set the pre-driver's gain in four steps of
about 8 % (section 7.3), so that a lane whose passives and HBTs give it a
low gain still reaches 1.5 V. A search that a host or tester runs chooses
the setting (section 7.4), and the open pins give the lane of section 5.1.

The lane has no logic. The five trim pins drive the DAC's steering switches
and the two setting pins the shunts' switches directly, so no logic bench or
digital flow belongs to it. A Verilog-A model
of the lane (section 8) is fitted to the transistors at each corner.

2 Block diagram
===============

The signal flows from left to right in the diagram below.

::

            50 ohm to filtered VCC
   INP/INN --+-- followers Q7,Q8 -- pre-driver Q9,Q10 --+-- followers Q11,Q12 -- GM --> Q1,Q2 --> Q3,Q4 --> OUTP/OUTN
                 (cascodes Q13,Q14, RE_P with C_P, R_P) |                        (RE)      (cascode) (50 ohm and coil to VCC)
                                                        +-- attenuator -- BD --> Q5,Q6 ------^ bases
                                                        |                        tail = DAC
                                                        +-- correction pair <-- integrator <-- 2 MHz filter <-- OUTP/OUTN (offset loop)
   IREF, TRIM4..TRIM0 --> pin diode, x8 multiplier, eight-device npn reference with beta helpers, 5-bit DAC --> every sink, the DAC and its complement

The lane is built from three blocks and its two coils, listed below.

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
     - View in the sign-off
   * - ketld_pre
     - input terminations, followers, cascoded pre-driver with its peaking
       capacitor, level shift, attenuator and their sinks, and the offset
       loop (sense filter, error amplifier, integrator, correction pair)
     - schematic
   * - ketld_core
     - Q1 to Q6, RE, the 50 ohm loads and R_B, drawn in common centroid
     - extracted layout (capacitance)
   * - ketld_bias
     - nmos diode at the IREF pin and a pmos multiplier into an
       eight-device npn reference, beta helper groups of eight and sixteen,
       pull-downs at the pin and the helpers' base line, replica gate
       lines for the hv cascodes, tail sink, 5-bit DAC with cascoded
       steering
     - schematic
   * - ketld_coil
     - one shunt-peaking coil, 170 pH with its loss at Q 10 and 4 fF to VEE
       at each end, between VCC and a load's supply end (LP or LN)
     - lumped model, not drawn

The devices of the drawn core are generated from its netlist below.

.. include:: tables/ketld_core_devices.rst

3 Pins
======

The pins of the lane are listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - INP, INN
     - input
     - differential input, 50 ohm to an RC-filtered node near VCC on each
       side, for an AC-coupled source. A coupling that holds the pins low
       while VCC ramps overstresses Q7 to Q10 at 3.15 V (section 4).
   * - OUTP, OUTN
     - output
     - differential output, 50 ohm in series with a 170 pH coil to VCC on
       each side, common mode VCC - 0.81 V
   * - IREF
     - input
     - 200 uA plus or minus 5 % into the pin, which sits at about 1.1 V.
       A lane powered up with IREF absent is powered down. Removing IREF
       from a running lane above 3.0 V on a hot die leaves the bias helpers
       conducting and the supply current over 1 mA (section 5.3).
   * - TRIM4 to TRIM0
     - input
     - static trim code, 0 V or VCC, TRIM4 is the most significant bit, an
       open pin reads 0
   * - SW1, SW0
     - input
     - static swing setting 0 to 3, 0 V or VCC, SW1 is the more
       significant bit, an open pin reads 0 (section 7.3)
   * - VCC
     - supply
     - 3.0 V
   * - VEE
     - ground
     - 0 V

4 Operating conditions
======================

The lane is designed on the IHP SG13G2 open PDK whose CHANGELOG's newest
entry is dated 2024-10-14 and whose versions.txt lists openvaf 23.5.0,
ngspice 43, KLayout 0.30.3 and Magic 8.3.589. Its benches run on ngspice 45.

The figures of section 5 hold over the four corners below, which combine the
kit's process, passive and HBT corners with supply and temperature.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOSFETs
     - Resistors, capacitors, HBTs
     - VCC
     - Temperature
   * - tt
     - typical
     - typical
     - 3.0 V
     - 27 C
   * - ss_hot
     - slow
     - worst case
     - 2.85 V
     - 85 C
   * - ss_cold
     - slow
     - worst case
     - 2.85 V
     - 0 C
   * - ff_cold
     - fast
     - best case
     - 3.15 V
     - 0 C

Every bench drives the lane from a floating source of 50 ohm a side whose
EMF is twice the input swing, loads each output with 100 fF and feeds IREF
from a current source. The pattern benches and the vce bench put 50 mVpp of
875 MHz ripple on VCC. The vce rows run every corner at 3.15 V, and the
headroom rows every corner at 2.85 V.

The power-up rows ramp VCC and IREF in 200 ns, 1 us apart in either order,
with the same floating source, so INP and INN rise with VCC through the
terminations. A grounded source coupled through 10 nF a side holds INP and
INN low while VCC rises, and at 3.15 V with a ramp of 10 us or less three
power-up rows fail. The input followers Q7 and Q8 reach 3.15 V against the
3.0 V of power_up_vce, the pre-driver pair Q9 and Q10, whose bases are left
open, reaches 2.44 V against the 1.5 V of power_up_open_base, and with the
setting pins set the setting switches reach 3.005 V at ss_hot against the
3.0 V of power_up_mos. With a 100 us ramp the pins nearly follow VCC and
Q7 and Q8 peak at 1.56 V. These figures are from the power_up bench with
that source in place of its own, run at commit 4949d80 with the blocks as
schematics at ff_cold and ss_hot, and no row holds them.

A second configuration (signoff/ketld_crossed.toml) holds the lane's rows at
the crossings of passives and HBTs that the corners above do not hold, and at
the ends of the IREF tolerance. Its corners are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOSFETs
     - Resistors and capacitors
     - HBTs
     - VCC
     - Temperature
     - IREF
   * - ss_cold_3v15
     - slow
     - worst case
     - worst case
     - 3.15 V
     - 0 C
     - 200 uA
   * - ff_hot_2v85
     - fast
     - best case
     - best case
     - 2.85 V
     - 85 C
     - 200 uA
   * - res_wcs_hbt_bcs
     - typical
     - worst case
     - best case
     - 2.85 V
     - 85 C
     - 200 uA
   * - res_bcs_hbt_wcs
     - typical
     - best case
     - worst case
     - 2.85 V
     - 0 C
     - 200 uA
   * - ss_cold_iref210
     - slow
     - worst case
     - worst case
     - 2.85 V
     - 0 C
     - 210 uA
   * - ss_hot_iref190
     - slow
     - worst case
     - worst case
     - 2.85 V
     - 85 C
     - 190 uA
   * - ff_cold_iref190
     - fast
     - best case
     - best case
     - 3.15 V
     - 0 C
     - 190 uA

5 Electrical characteristics
============================

The tables of this section are generated by benches/datasheet_table.py
(``make tables``) from ``.ci/run`` on a clean clone of commit dc30ef6, and each
names that run. Every row of a configuration is listed, the specification's
first and the project's own (marked "own") after them. The typical column is
the figure at tt, and the worst column the figure nearest its limit over
every corner, sample and setting that the row runs.

5.1 Lane
--------

.. include:: tables/ketld_electrical.rst

The core's own configuration (signoff/ketld_core.toml) reports DRC clean,
LVS matched and the row below on the extracted core alone.

.. include:: tables/ketld_core_electrical.rst

The three planted faults are each caught in the same run. The outputs
crossed in the top cell turn the offset loop's feedback positive, which the
loop_margin row catches. A base swapped in the core's layout fails LVS. The
pre-driver's emitter resistors drawn too short shrink the model's fitted
gain step to setting 3 under what the swing search needs, which the
setting_range row catches.

5.2 Crossed and IREF corners
----------------------------

The lane's rows at the crossed and IREF corners of section 4
(signoff/ketld_crossed.toml) are listed below. The swing and RLM rows read
the swing bench, which runs the search of section 7.4 at each corner and
then the pam4 pattern at the chosen setting. Every row is met except the
level RLM at res_bcs_hbt_wcs_hot, where the search chooses setting 3
(section 10). The rows q1_vce_min, q3_vce_min and sink_trough of both
configurations are measured with no input in the headroom bench's
transient and hold nothing at full swing yet (section 10).

.. include:: tables/ketld_crossed_electrical.rst

5.3 Characterisation
--------------------

The figures below describe the lane beyond its rows. Each comes from a
bench that CI runs, in the CI run named above, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Figure
     - Value
     - Bench and run
   * - Input return loss, S11 against 100 ohm differential, 100 MHz to 14 GHz
     - -25.3 dB worst (ss_hot, at 14 GHz), -36.0 dB at tt
     - input_match, every corner (row input_return_loss)
   * - Group delay variation of the differential response, 1 GHz to 14 GHz
     - 1.52 ps at tt, 1.06 ps at ss_cold, 1.05 ps at ss_hot, 2.28 ps at ff_cold
     - ac, every corner (row group_delay)
   * - Differential output noise, 10 MHz to 40 GHz
     - 2.41 mV rms at tt, 2.43 mV rms at ss_hot (worst)
     - noise (.noise), every corner
   * - SNR against the PAM4 level spacing at 1.5 Vppd
     - 46.3 dB at tt, 46.3 dB at ss_hot (worst)
     - noise, every corner (row noise_snr)
   * - Output 1 dB compression, 1 GHz tone, code 16
     - 3.02 Vppd out (0.76 Vppd in) at tt, 2.59 Vppd out (0.68 Vppd in) at ss_hot (worst)
     - compression, every corner (row compression)
   * - Output offset with mismatch, input at rest
     - sigma 4.70 mV, from -4.2 mV to +13.8 mV over 20 samples at ss_hot
     - offset, 20 samples at ss_hot, signoff's seeds 1 to 20 (row offset_sigma)
   * - Supply power with mismatch
     - 182.7 mW to 192.7 mW over 20 samples at ss_hot (mean 188.5 mW, sigma 2.4 mW)
     - offset, the same 20 samples
   * - Offset loop
     - unity gain at 0.18 MHz (ss_hot) to 0.31 MHz (ff_cold), phase margin 93.7 to 94.4 degrees, loop gain 56 dB to 60 dB at 100 Hz
     - loop, every corner (rows loop_margin and loop_unity)
   * - Level RLM with the source offset by 14.3 mV at the pins (60 mV at the output before the loop)
     - 0.9611 worst (-14.3 mV, code 31), residual output offset -1.8 mV to +0.5 mV
     - pam4_offset at ss_hot (row rlm_offset)
   * - Level RLM with mismatch, codes 0, 16 and 31
     - mean 0.9627, sigma 0.0048, worst 0.9455 (sample 17, code 31), 2 of
       60 values under 0.95, output offset sigma 4.6 mV
     - pam4, 20 samples at ss_hot, seeds 1 to 20 (``make pam4_samples`` at
       commit adb4a78, doc/results/pam4_samples.csv, failures listed)
   * - Tail current with mismatch
     - 32.24 mA mean, sigma 1.69 % of the mean, NBT - NB sigma 1.37 mV
     - tail, 20 samples at tt, seeds 1 to 20 (row tail_spread)
   * - Supply current of a lane powered up with IREF absent (power-down),
       trim and setting pins open
     - 0.47 mA at ff_cold, 0.37 mA at ss_hot, 3.15 V
     - power_up, 0.4 us to 0.8 us after VCC is up (row power_down_current)
   * - Supply current after IREF is removed from a running lane, pins open
     - 1.79 mA with fast MOSFETs and best-case passives and HBTs, and
       1.25 mA at tt, both at 85 C and 3.15 V and over the 1 mA of
       power_down_current. At 3.0 V and below, and at the four corners of
       section 4, 0.47 mA at most
     - IREF stepped to zero in 10 ns and read 90 us to 100 us later, run at
       commit 4949d80 with the blocks as schematics (no bench holds it)

The input S11 is worst at 14 GHz at every corner but ff_cold, where the
terminations' low resistance sets it at 100 MHz. The noise is the
small-signal estimate of ngspice's .noise about the operating point, since
the devices are silent in a transient. The offset loop holds the output's
mid-point over mismatch but not the level RLM, which falls as mismatch
takes Q1's room at full swing (section 10).

IREF is specified at 200 uA plus or minus 5 %, and every row above holds
over that range (the IREF corners of section 5.2). IREF at plus and minus
10 % is a recorded run (``make iref`` at commit bbf79dc,
doc/results/iref_tolerance.csv, the pam4, vce, headroom and psrr benches at
the four corners of section 4, psrr with 20 samples at ss_cold). At 180 uA
every row holds, with the swing at 1.557 V and the level RLM at 0.9577 at
ss_hot. At 220 uA every row holds except the sampled sink headroom at
ss_cold, whose worst of 20 samples is 0.151 V (sample 10), and the power
reaches 221.7 mW at ff_cold.

A lane powered up with IREF absent draws 0.47 mA at most with its trim and
setting pins open (power_down_current), and each pin tied to VCC adds the
current of its 20 kohm pull-down. A lane whose IREF is removed while it
runs above 3.0 V on a hot die does not settle at that current, and fails
the 1 mA row (table above). The pmos multiplier's leakage then reaches CR
through XMPS faster than the pull-down drains it, so the helper groups
conduct into RNB and RNBT. NB stays at 0.22 V or less, so the sinks stay
off. A power-down that lasts also fails power_up_mos, whose bench reads
only its first 0.8 us. PG rises to VCC and leaves 3.14 V across the pin
mirror's output XMIO at 3.15 V, over the 3.0 V of the hv nmos (DC operating
points at 3.15 V of the tt, ss_hot and ff_cold corners, run at commit
4949d80).

At twice the input swing (800 mVppd, 3.15 V, ``make overdrive`` at commit
bbf79dc, doc/results/overdrive.csv) no HBT passes 1.46 V (Q3 at ss_cold),
and from 1 ns after the overdrive ends the output stays within 0.04 % of its
nominal run's outer swing at every corner.

6 Typical performance curves
============================

The curves below are from ``make curves`` at commit 95ad06d and
``make sweep`` at commit 7b41396, whose cells are the same. They show the
lane before the bias and level plan of commit 9bb60bc and before the coils,
and have not been redrawn since. The drawing of the core is from ``make
plot`` on the layout of commit c78c55d, with LP and LN.

.. figure:: results/pam4_eye.png

   28 GBd PAM4 eye at tt and code 16, from the pam4 bench's PRBS13Q run, with
   the four fitted levels (swing 1.680 V, level RLM 0.978).

.. figure:: results/ac_response.png

   Differential gain from the pins at code 16 at the four corners. The
   bandwidth runs from 17.2 GHz (ss_hot) to 28.3 GHz (ff_cold) at about
   12.6 dB to 13.1 dB of gain.

.. figure:: results/thd_swing.png

   THD and HD3 of a 1 GHz tone against output swing at tt and code 16. THD
   is 0.322 % at 1.5 Vppd and 0.653 % at 2.0 Vppd.

.. figure:: results/hd3_sweep.png

   HD3 of the 1.5 Vppd tone at every trim code and four corners (section 7).

.. figure:: ketld_core_layout.png

   The drawn core, Q1 to Q6 in common centroid with their resistors, as
   extracted for every bench. LP and LN leave on the north side beside
   OUTP and OUTN.

7 Trim and swing setting
========================

7.1 Procedure
-------------

The trim is a coarse-then-fine search on HD3, run once at test:

1. Apply a 1 GHz tone to INP and INN and set its amplitude for 1.5 Vppd at
   the outputs, with the trim pins at code 16.
2. Measure HD3 at codes 4, 12, 20 and 28.
3. Around the best code so far, measure the codes half a step away, and
   halve the step until it is one code. A code outside 0 to 31 is never set,
   and a code already measured is not measured again.
4. Check that THD at the chosen code is within 1 dB of the best of the code
   and its four nearest valid codes, and fix the code in the trim pins.

A measurement that fails stops the search. The same search (ketld/trim.py)
runs on the transistors in the trim bench and on the model in the model
bench.

7.2 What the code does on this kit
----------------------------------

On this kit the code does not trim HD3 by the 10 dB that the plan asked
for, and the row is listed as unmet in section 10. What it sets is the split
of the output swing between the transconductor and its cascode. The table
below gives the code's measured effect at codes 0, 16 and 31 (HD3 from
``make sweep`` at commit 7b41396, RLM and swing from the pam4 bench and peak
VCE from the vce bench at 3.15 V in the sign-off run of commit 7b41396;
doc/results/trim_code.csv holds every corner and Q2 and Q4).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - HD3 at 1.5 Vppd
     - Level RLM
     - Swing
     - Peak VCE of Q1
     - Peak VCE of Q3
   * - tt
     - 0
     - -50.3 dBc
     - 0.977
     - 1.715 V
     - 0.936 V
     - 1.124 V
   * - tt
     - 16
     - -49.8 dBc
     - 0.978
     - 1.680 V
     - 0.987 V
     - 1.108 V
   * - tt
     - 31
     - -49.3 dBc
     - 0.977
     - 1.661 V
     - 1.034 V
     - 1.103 V
   * - ss_hot
     - 0
     - -50.4 dBc
     - 0.964
     - 1.636 V
     - 0.889 V
     - 1.065 V
   * - ss_hot
     - 31
     - -48.5 dBc
     - 0.964
     - 1.579 V
     - 0.971 V
     - 1.024 V
   * - ss_cold
     - 0
     - -54.0 dBc
     - 0.975
     - 1.767 V
     - 0.973 V
     - 1.167 V
   * - ss_cold
     - 31
     - -52.2 dBc
     - 0.972
     - 1.706 V
     - 1.065 V
     - 1.143 V
   * - ff_cold
     - 0
     - -48.6 dBc
     - 0.979
     - 1.677 V
     - 0.950 V
     - 1.136 V
   * - ff_cold
     - 31
     - -48.1 dBc
     - 0.978
     - 1.629 V
     - 1.063 V
     - 1.126 V

From code 0 to code 31 the peak VCE of Q1 rises by about 0.1 V and that of
Q3 falls by 0.01 V to 0.04 V, the swing falls by 3 % to 4 %, HD3 rises by
0.6 dB to 1.8 dB and the level RLM moves by less than 0.004. The best code
lies at 0 to 2, and no code beats code 0 by more than 0.02 dB.

The search run on the model chooses code 0 at every corner. The table below
compares it with the code that the trim bench chooses on the transistors
(doc/results/trim_model.csv, THD on the transistors from ``make sweep``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code on the model
     - Code on the transistors
     - THD at the transistors' code
     - THD at the model's code
   * - tt
     - 0
     - 1
     - 0.3051 %
     - 0.3054 %
   * - ss_hot
     - 0
     - 0
     - 0.3040 %
     - 0.3040 %
   * - ss_cold
     - 0
     - 0
     - 0.2004 %
     - 0.2004 %
   * - ff_cold
     - 0
     - 2
     - 0.3701 %
     - 0.3708 %

The two codes lie at most two codes apart, and the model's code costs at
most 0.02 dB of THD on the transistors.

7.3 Swing setting
-----------------

The pins SW1 and SW0 select one of four gains of the pre-driver. Each bit
switches a resistor, with a capacitor beside it, across the pre-driver's
emitters through an hv nmos, so the setting moves no DC level and needs no
settling beyond the pins' own. Open pins give setting 0, which meets every
row of section 5.1. The steps are about 8 % of DC gain, and they keep most
of that at 28 GBd. The bandwidth falls with each step, as the table below
shows at ss_hot (ac bench, CI run of commit dc30ef6).

.. list-table::
   :header-rows: 1

   * - Setting
     - SW1, SW0
     - Gain at 100 MHz (dB)
     - Bandwidth (GHz)
   * - 0
     - 0, 0
     - 12.68
     - 20.3
   * - 1
     - 0, 1
     - 13.39
     - 19.0
   * - 2
     - 1, 0
     - 14.02
     - 18.0
   * - 3
     - 1, 1
     - 14.58
     - 17.2

7.4 Swing search
----------------

The setting is chosen by a search that a host or tester runs with the lane
in its application, after power-up and again whenever the die temperature
has moved by 20 K since the last search:

1. Set the trim code to 31, the code with the least swing, and drive INP
   and INN with a 28 GBd pattern of outer levels at full input (400 mVppd),
   in runs of one to four symbols.
2. Starting at setting 0, measure the outer swing at the symbol centres
   and step the setting up while it falls short of the aim. A setting
   outside 0 to 3 is never set, and none is measured twice.
3. Keep the lowest setting that reaches the aim, or setting 3 when none
   does, and restore the trim code.

The aim is 1.5 V divided by the least ratio of the pam4 swing to this
measurement (0.99) and by the swing that the lane may lose in 20 K (2 %),
which is 1.546 V. At a fixed setting the swing falls as the die warms,
because re grows with temperature: at tt it reads 1.781 V at 0 C, 1.737 V
at 27 C and 1.638 V at 85 C, 5.7 % over the 58 K above 27 C or 2.0 % in
20 K (``make swing_hold`` at commit 79841ba, doc/results/swing_hold.csv). A setting chosen at
27 C holds 1.5 V at 0 C and 85 C at every locked process corner, 1.597 V
at worst (ff_cold at 85 C).

The swing at each setting at tt is listed below (``make swing_hold`` at
commit 79841ba, doc/results/swing_setting.csv), least over codes 0, 16 and 31. A host may
set any setting, and the RLM falls as the swing grows.

.. list-table::
   :header-rows: 1

   * - Setting
     - Swing (V)
     - Level RLM
   * - 0
     - 1.737
     - 0.971
   * - 1
     - 1.864
     - 0.966
   * - 2
     - 1.985
     - 0.958
   * - 3
     - 2.095
     - 0.952

A measurement that fails stops the search. The same search
(ketld/swing.py) runs on the transistors in the swing bench of the crossed
configuration, which then runs the PRBS13Q pattern at the chosen setting.

8 Behavioural model
===================

model/ketld.va is a Verilog-A model of the lane with the top cell's pins, so
a bench can use either. It compiles with OpenVAF (``make model``) and has no
events. Its equations are:

* input: 50 ohm from each input to a node held from VCC through 1 kohm;
* transconductor path: ut = g vin (1 + s tz) / ((1 + s t1/q1 + (s t1)^2)
  (1 + s t2/q2 + (s t2)^2)), the pre-driver's peaking zero and the poles of
  the pre-driver, its followers and the core's input, where the swing
  setting sets the gain g (1, g1, g2 or g3) and the zero (tz, tz1, tz2 or
  tz3), blended over the two pins' smooth thresholds;
* base-drive path: ub = vin (1 + s tzb) / ((1 + s tb) (1 + s tb2/qb +
  (s tb2)^2)), with the pole at B3 first, and vb = ub (n0 + code) / (n0 + 16);
* odd transfer: y = a1 ut + a3 ut^3 + a5 ut^5 + a7 ut^7 + vb (b1 + b3 ut^2
  + b5 ut^4 + b7 ut^6) + a3d ut^2 d^2ut/dt^2;
* output: y through the core's pole tc, as a differential current y / r_l
  into r_l in series with the coil l_o to VCC and c_o on each side, with
  i_o of quiescent current a side. r_l holds the coil's loss, and l_o is an
  effective value that takes in the capacitance at the coil's load end.

The model bench (benches/model.py) fits every parameter at each corner from
three block runs of the transistor lane: the responses to the core's inputs
and to B3 with the output's impedance (fitted as (r_l + s l_o) / (1 + s r_l
c + s^2 l_o c), with c the node's whole capacitance), the static transfer at codes 0, 8,
16, 24 and 31 as a staircase of 200 ps levels (short against the HBTs'
thermal time constants), and a 64-symbol de Bruijn pattern at 28 GBd, which
holds every full-swing edge. With the static terms alone the model read an
RLM 0.005 above the transistors' at tt (PRBS13Q), and at ss_hot the
transistors' own RLM at 28 GBd lies 0.02 below their static one. The
curvature term a3d carries that dynamic compression and is fitted by
bisection to the edge pattern's RLM. It grows with the square of frequency,
so it moves the 1 GHz tone's HD3 by 0.2 dB or less.

The gain and zero of settings 1 to 3 are fitted from the lane's small-signal
response at each setting against setting 0, with the poles of setting 0
held. The model's low-frequency step to setting 3 lies within 0.016 dB of
the lane's at the four locked corners (model bench, working tree of this
revision). At ss_hot the lane's peaking sits in the fitted poles rather
than in the zero, so tz2 and tz3 fit at zero there and the model's response
at setting 3 departs further from the lane's above 20 GHz. The model's
compression at settings 1 to 3 follows the core's input only, since the
pre-driver's own, which grows as the shunts take its degeneration, is not
modelled.

The model leaves out the offset loop. The loop acts below 0.32 MHz and the
model's parameters are fitted on runs that start from rest, so the two agree
for any pattern or tone that the benches run. The model's DC transfer keeps
its gain, where the lane's is cancelled by the loop.

The table below gives the model against the transistors at each corner (the
CI run of commit dc30ef6; the transistor tone is at code 16 and the
PRBS13Q runs at the code that the model's trim search chooses, 0 at ss_hot
and 1 elsewhere, with the swing setting's pins open).

.. list-table::
   :header-rows: 1

   * - Corner
     - HD3, model
     - HD3, transistors
     - RLM, model
     - RLM, transistors
     - Swing, model
     - Swing, transistors
   * - tt
     - -48.50 dBc
     - -48.45 dBc
     - 0.9706
     - 0.9733
     - 1.807 V
     - 1.799 V
   * - ss_hot
     - -47.93 dBc
     - -46.96 dBc
     - 0.9690
     - 0.9677
     - 1.695 V
     - 1.716 V
   * - ss_cold
     - -50.91 dBc
     - -50.90 dBc
     - 0.9735
     - 0.9757
     - 1.850 V
     - 1.858 V
   * - ff_cold
     - -46.77 dBc
     - -47.23 dBc
     - 0.9668
     - 0.9711
     - 1.815 V
     - 1.816 V

The bench also prints the CPU time of the transistors' PRBS13Q run over the
model's, measured in the same bench run. It gates nothing and varies with
the machine's load. It read 296 to 324 in that run, so the model runs more
than 100 times faster. The model's RLM lies from 0.0042 below to 0.0012
above the transistors', inside the 0.005 of the model_agreement row. The
model holds this agreement only near the lane's designed operating range. A
lane driven far into compression (an RLM of 0.83) reads 0.92 on the model
(design failures, section 24).

9 Four-lane array
=================

9.1 Description
---------------

The array (cells/ketld_array.spice) places four lanes side by side at a
250 um pitch. Each lane keeps its own IREF and trim pins, so each is
trimmed by its own search and powered down by removing its own IREF. The
lanes share the on-die VCC and VEE rails, the substrate and the DSP's
ripple. Each lane has its own VCC and VEE pad, and between neighbours the
rails are 250 um of TopMetal2, 27.5 um wide (0.1 ohm, held as the kit's
Rparasitic). Each lane carries about 20 pF of cap_cmim from its VCC to its
VEE in series with an rppd of 7.6 ohm to 8.9 ohm, which damps the supply
loop through the two pads.

The array's pins are those of the lane with the lane's number appended,
listed below for lane k (1 to 4).

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - INP_k, INN_k
     - input
     - lane k's differential input, as INP and INN of section 3
   * - OUTP_k, OUTN_k
     - output
     - lane k's differential output, as OUTP and OUTN
   * - IREF_k
     - input
     - lane k's reference current; with it absent lane k is powered down
   * - TRIM4_k to TRIM0_k
     - input
     - lane k's trim code
   * - VCC_k, VEE_k
     - supply
     - lane k's supply pad and ground pad, joined on the die to the
       neighbours' rails

9.2 Shunt-peaking coils
-----------------------

The kit has no coil model for ngspice and its extraction gives no
inductance, so each coil is a lumped model (cells/ketld_coil.spice) with the
stated values below, and it is not drawn. The coil is sized with the
pre-driver's peaking capacitor against the extracted output node, for
bandwidth at ss_hot and peaking at ff_cold (design failures, sections 31
and 32).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - inductance
     - 170 pH
   * - Q at 14 GHz
     - 10, held over temperature (1.50 ohm in series)
   * - capacitance to VEE
     - 4 fF at each end
   * - assumed geometry
     - one layer of TopMetal2, 1.5 turns, 5 um wide, about 48 um across,
       inner end taken out on TopMetal1; about 0.5 ohm at DC
   * - coupling to the same-side coil of the next lane
     - 0.005 at 250 um, and 0.0006 to the lane after it
   * - DC drop
     - 24 mV at 16 mA

9.3 Array characteristics
-------------------------

The array's rows (signoff/ketld_array.toml, the project's own) are listed
below, generated from the CI run of section 5. Lane 2 is the victim and the
lane that is powered down.

.. include:: tables/ketld_array_electrical.rst

The down rows run at ss_hot and 2.85 V with lane 2's IREF at zero from the
operating point on. A lane whose IREF is removed while it runs above 3.0 V
on a hot die draws more than 1 mA (section 5.3).

The victim's aggressors run PRBS13Q shifted by 1171, 2903 and 5237 symbols,
so none runs in step with the victim or with another. With them running the
victim's fit residual rises from 7.69 mV to 7.86 mV and its swing falls from
1.653 V to 1.651 V. The supply resonance through the two pads lies at
0.84 GHz at tt, 0.79 GHz at ss_hot and ss_cold and 0.89 GHz at ff_cold, with
the die's ripple at most 1.41, 1.34, 1.34 and 1.50 times the package-side
ripple.

Crosstalk has three paths. The coils' coupling is in every run. The shared
rails and package carry one lane's supply current into another's supply,
which the lane's supply rejection then attenuates, and this path is in the
victim's transient and is bounded by the array_psrr row; the AC runs of the
crosstalk rows hold no mismatch, so they see the coil path alone. The
substrate couples the HBTs' collectors, and the kit has no substrate
network, so that path is not simulated.

9.4 Coil quality and curves
---------------------------

Every array row holds with the coils at Q 5 and at Q 20 as well (``make
coil_q`` at commit 15a6b13, doc/results/coil_q.csv). The figures that move
are listed below against the stated Q of 10 (section 9.3).

.. list-table::
   :header-rows: 1

   * - Figure
     - Q 5
     - Q 10
     - Q 20
   * - bandwidth at ss_hot
     - 21.30 GHz
     - 22.49 GHz
     - 23.11 GHz
   * - peaking at ff_cold
     - 0.35 dB
     - 0.64 dB
     - 0.81 dB
   * - adjacent crosstalk at ff_cold
     - -53.3 dB
     - -52.7 dB
     - -52.4 dB
   * - victim level RLM at ss_hot, running aggressors
     - 0.9660
     - 0.9659
     - 0.9667
   * - its change from quiet aggressors
     - +0.00006
     - 0.00000
     - -0.00002

The curves below are from ``make array_curves`` at commit 15a6b13, before
the offset loop, with lane 2 driven alone in the array at code 16.

.. figure:: results/array_response.png

   Differential gain of lane 2 from its pins. The bandwidth is 22.5 GHz at
   ss_hot, 32.7 GHz at tt and 38.5 GHz at ff_cold.

.. figure:: results/array_crosstalk.png

   Crosstalk from lane 2 into the other lanes, against the -35 dB limit
   from 1 GHz to 20 GHz. It rises with frequency and is worst at the top of
   the band, -52.7 dB into an adjacent lane at ff_cold.

10 Figures not met
==================

The items below are unmet and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Item
     - Best figure
     - Reason
   * - trim authority (at least 10 dB with a minimum inside codes 4 to 27)
     - 0.02 dB, best code 1 or 2
     - out of reach after three recorded attempts (design failures,
       sections 1, 11 and 12). The doubler alone reads only 0.6 dB to
       0.8 dB below its cascode point at the cancellation condition.
   * - level RLM at the crossed corner res_bcs_hbt_wcs_hot (85 C, 2.85 V)
     - 0.9535 at setting 3 and code 31, with 1.620 V of swing
     - missed after three recorded attempts (design failures, sections 43,
       44 and 46). At that corner the RLM falls by about 0.1 for each volt
       of swing above 1.3 V, and most of the compression is in the core's
       transconductor. The swing there is met.
   * - level RLM with mismatch (no row yet)
     - 0.9455 at ss_hot, sample 17 (seed 17), code 31; 2 of 60 values
       under 0.95 (``make pam4_samples`` at commit adb4a78)
     - the loss is the room of Q1 at full swing, which the base-drive
       pair Q5 and Q6 splits between the two sides with its offset; holding
       that pair's draws gives back most of it (``make attribution``,
       doc/results/attribution.csv, design failures, section 58)
   * - headroom of the output stack at full swing (rows q1_vce_min,
       q3_vce_min and sink_trough)
     - measured at rest; with the swing applied Q1 reads 0.282 V at
       ss_hot, code 31 (the review's run on commit 00b0f9e, design review,
       F1)
     - the headroom bench's transient carries no input, because the
       amplitude kept in a .csparam returns as zero after the reset for the
       operating point, so these rows hold nothing at full swing yet
   * - gain held over temperature
     - 6.6 % lost from 0 C to 85 C at the low-gain crossing
     - not built. Both ends of the gain spread are at 85 C, so a gain that
       rises with temperature lifts the high-gain crossing, whose RLM
       binds (design failures, section 44). The search's margin and its
       repetition every 20 K carry the drift.
   * - power-down and power-up outside the power_up bench's conditions
       (rows power_down_current, power_up_mos, power_up_vce and
       power_up_open_base)
     - 1.79 mA after IREF is removed at 85 C and 3.15 V with fast MOSFETs,
       XMIO at 3.14 V in a lasting power-down, and Q7 and Q8 at 3.15 V with
       an AC-coupled source (sections 4 and 5.3)
     - the bench powers up from a floating source and reads 0.8 us of
       power-down, so its rows do not hold these cases, and no circuit
       change has been made for them
   * - drawn pre-driver and bias
     - not built
     - the layouts of ketld_pre, with its offset loop, and ketld_bias are
       not built yet
