=====================
KETLD design failures
=====================

Each note gives what failed, its cause and the fix. Figures name the run that
made them.

1 The trim code has no authority over HD3
=========================================

The design review asks for HD3 at the best code to sit at least 10 dB below
codes 0 and 31, with the minimum inside codes 4 to 27. The recorded sweep
(``make sweep``, HD3 of the 1.5 Vppd tone at all 32 codes on transistors at
tt, ss_cold and ss_hot, at commit 033b8ca) shows HD3 rising steadily with
the code, from -43.86 dBc to -43.61 dBc at tt, -43.41 dBc to -43.13 dBc at
ss_cold and -43.59 dBc to -42.99 dBc at ss_hot. The best code is 0 at every
corner, so there is no minimum at all and the criterion is not met.

Before the lane was built, the core was run alone with ideal antiphase drive
on B3 (0 to 0.35 V peak) and the doubler bases at 0.70 V to 0.15 V below VCC.
HD3 stayed at -44 dBc, set by the degenerated transconductor, until Q3
saturated at the low peak (B3 0.15 V below VCC, no drive) or Q1 did (drive
of 0.5 V and more). The kit's VBIC card for npn13G2 shows almost no
collector current lost to a forward-biased base-collector junction up to
about 0.7 V, so the term that the cancellation needs is absent at any bias
that keeps every HBT at or below 1.5 V.

No fix was found. The plan's step of raising B3 in 25 mV steps was covered by
the ideal-drive runs above, which went further than the steps would. I_0 and
the unit current stay at five units and 200 uA, because the sweep places no
minimum to centre. The thd and trim_local rows are met regardless, as every
code gives about 0.6 % THD. The finding stands in ``signoff/pending``.

2 The pam4 swing read 0.85 V
============================

The first pam4 post aligned the record with the symbols after the settling
ones while the record began at the first symbol, so it sampled a whole symbol
late. Plain means per symbol also carried the ISI of a 196-symbol record,
which is not balanced, and read RLM 0.957 on a linear lane. The post now
aligns on the whole pattern, takes the delay of the largest outer swing, and
fits each centre sample as its own symbol's level plus linear taps on the
neighbours (a linear lane then reads 0.998).

3 Q11 and Q12 passed 1.5 V at the slow corners
==============================================

On a falling edge the follower's current dips and its collector rose to VCC,
so Q11 reached 1.53 V at ss_cold and 3.15 V. A raised collector resistor did
not help, because the rise is dynamic. A 1.35 pF capacitor on each collector
holds it at its mean, and Q11 now peaks at 1.35 V at ss_cold
(``signoff sim ... vce --at vdd=3.15``).

4 The DAC complement lost current
=================================

With the switch reference at VCC/2, a clear bit's switch source sat at
0.56 V and its hv cascode was in triode, so the complement current fell short.
The reference is now 0.6 VCC. A B3 shift of 130 mV seen in the vce bench at
the same time was not this fault: that bench's operating point is taken with
the input at its first pattern level. The B3 check moved to the ac bench,
whose operating points at codes 0 and 31 differ by under 2 mV.

5 Gain 1.6 dB low at ss_hot
===========================

RE was rsil while the loads were rppd, and the two move apart at the
corners (rsil +14 %, rppd +10 % at wcs). RE is now rppd, so the gain is a
ratio of like resistors, and the ss_hot gain is within 0.5 dB of tt.

6 Supply rejection of 21 dB with mismatch
=========================================

With hv nmos sinks, 20 mismatch samples at tt gave 21 dB against the 30 dB
limit. Runs with one HBT at a time 10 % larger showed the cause: the kit
draws one area factor of sigma 10 % for each HBT instance, whatever its size,
and the offsets so made were turned into output ripple by the tail sink's
output conductance and drain capacitance at 0.26 V to 0.56 V of headroom.
An ideal tail raised the worst sample from 25 dB to 39 dB.

The fix came in three steps. Splitting the followers, the pre-driver pair and
Q1 and Q2 into smaller devices gave 25 dB. Replacing every sink with an
emitter-degenerated npn13G2 mirror gave 32 dB at ss_cold, but see note 7. With
the loop stabilised, the npn sinks' base-collector capacitance put 64 mV/V of
ripple on the shared base line, so the front-end sinks were cascoded with hv
nmos devices and the tail got a base line of its own with 38 pF. The worst of
20 samples is now 33.8 dB at ss_cold.

7 The bias loop rang up at 2.4 GHz
==================================

The first npn bias had no capacitance at IREF, so the beta-helper loop's
integrator at that node crossed unity far above the pole of the base line.
The sweep's tone run at tt, code 0 refused its record because HD3 moved from
-44.7 dBc to -42.4 dBc between windows, and the output carried a common-mode
tone at 2.4 GHz that grew with a time constant of about 2 ns. A 4 pF capacitor
at IREF makes that node the dominant pole. The bias bench steps IREF by 10 %
and now reads an overshoot under 1 % at every corner (58 % without the
capacitor).

8 The first trim tone was 2 % short
===================================

The tone's EMF was set from the small-signal gain at 1 GHz, which overstates
the large-signal gain, so the first code measured read 1.476 Vppd and won the
search on amplitude alone. A static transfer sweep before the search now
gives the compression at 1.5 Vppd, and every tone lands within 0.1 % of it.

9 RLM on transistors is below 0.95
==================================

The rlm row is judged on the model, which is not built yet, but the pam4
bench already reads the level RLM of the transistor lane at 28 GBd. In the
sign-off run of commit 7e01fc4 it is 0.941 to 0.945 at tt, 0.918 to 0.922 at
ss_hot, 0.927 to 0.932 at ss_cold and 0.965 to 0.967 at ff_cold over codes
0, 16 and 31. A cubic that gives the measured HD3 of the 1.5 Vppd tone
(-43.9 dBc at tt) predicts about 0.96 for the 1.8 Vppd eye, so most of the
shortfall is dynamic, at the 28 GBd edges. Lowering the gain cannot close it
without taking the swing below 1.5 Vppd, because the shortfall grows as the
square of the swing. Note 10 gives the cause and the fix.

10 Level RLM at 28 GBd fell to 0.918 on transistors
===================================================

The pam4 pattern read at each stage's differential node, with the post's
fitted levels, located the loss of note 9 (code 16, ss_hot, commit ca8ab29).
The pins gave 1.000, the pre-driver 0.997 and the GM node 0.985, but the
transconductor's current, read across RE, gave 0.929 and the output 0.921.
The capacitor across RE took the degeneration away on the edges, where the
Q1 current swung from 4.2 mA to 23.6 mA. The rsil input terminations added a
gain spread of 10 % over the corners (39 ohm to 67 ohm), so the swing, and
with it the cubic term, was largest at ss_hot.

Trial runs of the same pattern at ss_hot on uncommitted variants of that
commit gave the steps below.

.. list-table::
   :header-rows: 1

   * - Variant
     - Bandwidth
     - Outer swing
     - Level RLM
   * - CE removed
     - 9.7 GHz
     - 1.58 V
     - 0.959
   * - CE removed, RE 10 ohm
     - 9.8 GHz
     - 1.29 V
     - 0.978
   * - and 60 fF across the pre-driver emitters
     - 13.5 GHz
     - 1.40 V
     - 0.969
   * - and rppd terminations, RE_P 48 ohm, tails of 16 mA
     - 14.9 GHz
     - 1.66 V
     - 0.967

A DC sweep at the four PAM4 levels showed that the transconductor also lost
most of the static linearity (0.999 at GM, 0.954 in its current), because RE
of 7 ohm on 14 mA is under four thermal voltages. The fix keeps it
degenerated at every frequency. RE is 10 ohm on 16 mA tails, the peaking is
a 96 fF capacitor across the pre-driver emitters, whose modulation is about
15 %, the terminations are rppd, R_P drops 0.57 V, Q3 and Q4 are Nx=8 and
the GM cascodes are a third of their old width. The sign-off run of commit
cb24dd0, with the core extracted and the bias cell of note 16, reads a level
RLM of 0.963 at ss_hot, 0.972 at ss_cold, 0.977 at tt and 0.978 at ff_cold
over codes 0, 16 and 31, outer swings of 1.579 V to 1.767 V and 17.2 GHz at
ss_hot. Power rose from 182.6 mW to 191.9 mW at tt.

11 The doubler alone has no dip at the cancellation condition
=============================================================

This is the second recorded attempt at trim authority. ``make doubler`` at
commit 0759e26 drives Q3 and Q4 as drawn (two Nx=8 devices a side) from
bench sources. Each emitter takes 16 mA plus a 1 GHz current that gives
1.5 Vppd on the 50 ohm rppd loads with 100 fF, and each base sits at the
output's DC level with an antiphase voltage. The drive ratio
xi I_E v_sig / (I_sig V_T) is stepped from 0 until Q3 passes 1.5 V. The
table below gives the doubler's own HD3 (doc/results/doubler_hd3.csv).

.. list-table::
   :header-rows: 1

   * - Corner
     - Ratio 0 (cascode)
     - Ratio 1 (the paper's condition)
     - Deepest point
     - Base drive there, a side
   * - tt
     - -75.0 dBc
     - -75.8 dBc
     - -106.6 dBc at ratio 56
     - 681 mV
   * - ss_cold
     - -75.7 dBc
     - -76.3 dBc
     - -106.6 dBc at ratio 67
     - 681 mV
   * - ss_hot
     - -66.4 dBc
     - -67.2 dBc
     - -100.5 dBc at ratio 47
     - 621 mV

At the condition of the BVD linearity paper, section II, HD3 is only 0.6 dB
to 0.8 dB below the cascode point. A notch appears only when the base swings
further than the output, well beyond the DAC's drive at code 31, and in the
lane that drive would saturate Q1. The doubler's own HD3 is about 20 dB to
30 dB below the lane's, so it has little to cancel. The same run on the
first lane's doubler (two Nx=10 a side at 14 mA, commit 0df0372) gave the
same picture. No fix was found.

12 The sweep on the changed lane still shows no authority
=========================================================

This is the third recorded attempt. ``make sweep`` at commit 712f466 (the
lane of notes 10 and 16 with the core extracted) gives the best HD3 at
code 1 at every corner, only 0.01 dB to 0.02 dB below code 0, while code 31
is 1.0 dB to 1.9 dB worse (tt -50.31 dBc at code 1 and -49.31 dBc at code
31, ss_cold -53.98 dBc and -52.17 dBc, ss_hot -50.37 dBc and -48.51 dBc).
The same sweep on the core's schematic before the bias cell changed
(commit d87c9e8) gave the same shape. The criterion asks for a dip of 10 dB
inside codes 4 to 27. With notes 1 and 11 this makes three attempts, and the
finding stands as out of reach on this kit's models. The code's measured
effect is to set the share of the swing between Q1 and Q3 and to cost HD3
at high codes.

13 Swing and Q9 miss their limits at one crossed corner
=======================================================

``make crossed`` runs each block's shortest bench at four crossings of
process, supply, temperature and passives that the locked corners do not
hold (doc/results/crossed_corners.csv, commit aeccab3, core extracted).
Every limited figure is met except two at res_bcs_hbt_wcs (passives at bcs,
HBTs at wcs, 0 C, 2.85 V). The swing reads 1.366 V to 1.409 V over codes 0,
16 and 31, and at 3.15 V the pre-driver's Q9 peaks at 1.527 V. Level RLM is
0.964 or better at every crossing.

The locked corners move the passives and the HBTs together, so their
effects partly cancel. Crossed, they add. The terminations at 45 ohm put
0.381 V on the pins, and the slow HBTs' emitter and base resistance take a
larger share of RE and RE_P, so the gain from the pins falls by 1.0 dB
against tt. The sinks are set by the external IREF, so R_P at its low corner
drops 10 % less, and Q9's collector rises while its emitter sits two cold
VBE below VCC.

Trial runs on uncommitted variants showed no fix that holds the locked
corners. Larger Q1 (Nx=7) or pre-driver devices (Nx=2) raise the gain at
the crossing by 0.4 dB and 0.8 dB, but at every other corner too, and
res_wcs_hbt_bcs already swings 1.95 V. An R_P of 120 ohm (a 0.60 V drop)
brought Q9 to 1.505 V and the swing to 1.411 V there, but took the tail
sink at ss_cold to 0.14 V. Both cases were listed in ``signoff/pending``.
Sections 26 and 28 give what followed.

14 Output wiring of the first drawn core
========================================

A first draft of the layout script joined each side's doubler collectors
with 1 um Metal4 straps laid side by side over the collector plates of both
sides. Extraction gave 45.9 fF of wiring at OUTP, 14.9 fF of it to OUTN, and
the core's bandwidth at ss_hot (``signoff sim signoff/ketld_core.toml
core_ac --corner ss_hot``, core of commit ca8ab29) fell from 24.75 GHz on the
schematic to 20.36 GHz. OUTN is now joined over its own columns, OUTP
crosses over the load bodies, the collector straps are 0.5 um, and the
collector plates start 1.5 um above the emitter line. OUTP then carried
29.4 fF (1.2 fF to OUTN). The same draft's via arrays failed the rules for
arrays larger than three by three (V1.b1 to V3.b1), and their rows are now
0.29 um apart.

15 The self-heating limiter reported NaN
========================================

Every trim tone run and the static transfer at ss_cold printed "The
temperature limiting function received NaN". The message comes from
ngspice's limiter on the npn13G2 thermal node, prints once for each ngspice
process and names no device. It is not particular to ss_cold, since an
operating point of the lane prints it at every corner.

The NaN exists before the thermal model reads it. In trial runs with
self-heating switched off in all 79 HBTs, the operating point's direct
Newton iteration still failed with every node voltage NaN. With the 26
sg13_hv_nmos devices replaced by resistors, it converged by plain Newton and
printed nothing, and any one of the cascodes XMC0, XMC7, XMC8 or XMC9
brought the NaN back. It happens at two moments, never in a transient step:
the operating point's Newton iteration from the all-zero guess, before gmin
stepping recovers it, and the static transfer's DC sweep after its first
point, where it comes from the HBT thermal nodes.

No figure depends on it. From the decks of ``signoff sim signoff/ketld.toml
trim --corner ss_cold`` at commit ca8ab29, the code 0 tone was rerun from a
nodeset of its own operating point. It printed no message, and its HD3
(-43.4121 dBc) and THD (0.67573 %) matched the bench run exactly. Each of 12
input levels of the static transfer, solved alone from a nodeset, matched
the sweep within 2.0 uV. No cell or bench was changed, and self-heating
stays on.

16 The bias cell's HBTs ran above vce_max and set the bias by avalanche
=======================================================================

At 3.15 V the reference XQR sat at 1.70 V to 1.73 V and the helpers XQH and
XQHT at 2.24 V to 2.31 V, because their collectors were on the IREF pin and
on VCC. At that voltage avalanche reversed the helpers' base current. At tt
and 3.15 V 41 uA flowed into IREF and XQR carried 241 uA, so every sink
rose with VCC (the DAC unit was 190 uA at ss_cold and 2.85 V and 233 uA at
ff_cold and 3.15 V). Resistors in the three collectors now hold them at or
below about 1.35 V (row vce_bias). The reference's emitter resistor is 13 %
longer, which sets the unit at 200 uA at every supply, and RNBT runs the
tail's follower at the density of the sinks' helper, so each tail device
carries ten units. The tail currents at ff_cold that the first lane ran on
were therefore about 12 % above their design value.

17 HBTs pass 1.5 V during power-up
==================================

``make power_up`` ramps VCC and IREF in 200 ns, 1 us apart, in both orders,
at ff_cold and ss_hot and 3.15 V, with the trim pins open and at code 31
(doc/results/power_up.csv). Every MOSFET stays within the card's 3.0 V, but
several HBTs pass 1.5 V. XQH and XQHT sit at the full 3.15 V when VCC is up
and IREF is absent, with their bases open on the IREF pin, where open-base
breakdown applies. The tail sinks reach about 2.4 V to 2.6 V while IREF
ramps with VCC already up (their bases are held by RNBT, so BVCES applies).
XQR and Q9 and Q10 pass 1.5 V briefly while VCC ramps after IREF. The
first lane's cells give the same failures. A hold-down on the IREF pin
would cost reference accuracy, and a cascode on the helpers' collectors
needs a bias of its own. No fix was in at the time. Section 27 gives the
fix that followed.

18 The vce bench stalled at its last time step
==============================================

After the lane of note 10, the vce bench at ss_hot and 3.15 V stopped with
"Timestep too small" at exactly its stop time, on the Q7 sink, at every
code. The outer pattern's last corner sat at the stop time. The run now goes
10 ps past it, and the windows are unchanged.

19 The model's runs stalled under gear integration
==================================================

The first model runs with pole pairs took steps of about 0.01 ps and did
not finish a 3.4 ns pattern in 20 minutes. The corner's header sets
``method=gear`` for the transistors, and gear integration stalls on the
model's derivative terms. The model runs now take only the corner's
``.param`` and ``.temp`` lines and keep trapezoidal integration with
``reltol=1e-4``. A 224-symbol PRBS13Q run of the model then takes 0.3 s to
0.5 s of CPU.

20 An unknown model parameter was ignored
=========================================

The bench wrote a7 and b7 to the model card before the Verilog-A had them.
ngspice printed "unrecognized parameter (a7) - ignored" as a warning and
ran on, so the model lacked its seventh-order term and read an RLM of
about 0.99 against the transistors' 0.975 at tt. The module now has both,
and the bench's ngspice runner fails on "unrecognized parameter" and on
"checkvalid", as it does on any error.

21 The first linear fits put 4 % too much swing into the model
==============================================================

A zero and two real poles on the transconductor path fitted the response at
the core's inputs to 13 % rms, and the model's PAM4 swing came out 1.85 V
against the transistors' 1.71 V at tt, with 3.9 % overshoot against 1.0 %.
Three real poles collapsed onto one. The path is now a zero and two pole
pairs (0.3 % to 0.4 % rms at every corner), and the base-drive path a pole,
a zero and a pole pair. The model's swing is then within 1.5 % of the
transistors' at every corner.

22 The first dynamic terms spoiled the 1 GHz HD3
================================================

With the static transfer alone, the model's RLM of the edge pattern reads
0.983 at tt against the transistors' 0.975, and at ss_hot the transistors'
RLM at 28 GBd is 0.02 below their static one. A cubic term on the slope,
a3d ut^2 dut/dt, matched the edge pattern but is first order in frequency,
and at 1 GHz it put the model's HD3 at -44.5 dBc against the transistors'
-49.8 dBc (tt). A term in ut (dut/dt)^2 is second order in frequency, but
its third harmonic opposes the static cubic's, and at ss_hot it moved the
model's HD3 to -52.5 dBc against -49.4 dBc. The model keeps
a3d ut^2 d^2ut/dt^2, whose third harmonic adds to the static one and
grows with the square of frequency. Its HD3 error is 0.3 dB to 1.8 dB and
its RLM lies 0.0006 to 0.0030 below the transistors' (model bench, each
corner, commit ebe914e).

23 The base drive's small-signal gain did not carry the code
============================================================

The first split of the static transfer weighted the base-drive path by its
small-signal gain to B3, raised to each order. That gain grows only 2.9
times from code 0 to code 31 and bends over, while the odd coefficients
follow the code in nearly equal steps (at ss_hot the cubic goes from -1.28
to -2.35 V/V^3), and the split left the model 1.4 dB low in HD3 at ss_hot.
The base drive now scales the transconductor's odd terms in proportion to
the base-drive tail, five fixed units plus one a code step.

24 What the model misses far from the lane's own range
======================================================

Two slips were tried on the pre-driver while the model fault was chosen,
each at tt. With the attenuator's shunt left out, the lane's HD3 rises to
-38.7 dBc and its level RLM to 0.987 at code 6, and the model reads 0.978,
0.009 below, so only the agreement row would catch it. With the peaking
capacitor at four times its area, the lane's RLM falls to 0.833 and the
model's to 0.920, so the model is far more linear there than the lane,
though its rlm row still fails. The model holds its agreement only near
the lane's designed operating range. The planted fault is the third slip,
the pre-driver's emitter resistors at 0.293 um in place of 0.693 um, on
which the model's RLM falls to 0.934 with the transistors' at 0.942.

25 The sinks ran at their knee at 2.85 V
=========================================

The headroom bench (benches/headroom.sp) was first run on the lane of commit
a217598 at 2.85 V. At ss_cold the level-shift followers' sinks XQS11 and
XQS12 sat at VCE 0.057 V, the pre-driver tail and the DAC sources at 0.17 V
to 0.19 V and the tail devices at 0.199 V. Every hv cascode shared one gate
at 0.45 VCC, which is 1.28 V at 2.85 V. The followers' cascodes run at three
times the others' current density and need 0.2 V more gate, so their sinks
were left with almost nothing.

Each group of cascodes now has a gate line of its own in ketld_bias. A
diode-connected replica at the group's current density sits on 3.8 kohm, so
the sinks under it hold about 0.3 V over every corner instead of a share of
VCC. The first cut left a clear DAC bit's cascode 0.07 V above VDSAT at
ss_hot, because its source is set by the switch reference less a VGS. The
reference moved from 0.6 VCC to 0.65 VCC, which still holds the clear side's
switches off when a bit is set.

26 Q9 and the tail hung on the same drop
========================================

Q9's VCE is two VBE less the pre-driver's collector drop, and the tail's room
is VCC less the same drop and the stack below it. At 0.57 V the drop held Q9
at 1.48 V at 3.15 V and left the tail 0.199 V at ss_cold and 2.85 V. Q9 and
Q10 now have cascodes (Q13, Q14) whose bases sit 0.2 V below VCC on a unit
current, so Q9 sits near one VBE less 0.2 V whatever the drop. The drop is
then 0.43 V, with R_P and RE_P shortened together to keep the gain, and the
tail holds 0.33 V at ss_cold. Q9 peaks at 0.83 V in the vce bench at 3.15 V
and Q1's lowest VCE is 0.54 V at ss_hot.

27 The helpers stood the supply with IREF absent
================================================

With VCC up and IREF absent, XQH and XQHT held the whole 3.15 V with their
bases open on the IREF pin. A 150 kohm rhigh now holds the pin low, and it
takes about 11 uA from the reference, which a 6 % longer XRER allows for.
Holding the bases alone still leaves 3.15 V across each helper, above the
3.0 V that any HBT may take, so each helper's collector hangs from VCC
through an hv nmos whose gate is VCC. In use it drops a VGS, and with IREF
absent it leaves the helper about 2.5 V.

28 The swing at res_bcs_hbt_wcs
===============================

At res_bcs_hbt_wcs the swing stays below 1.5 V. The HBT corner moves each
device's emitter and base resistance by about 30 %, and that resistance is
a quarter of the degeneration in both the pre-driver and the transconductor.
The terminations at their low corner take another 5 % of the input. Three
attempts were run with the pam4 bench at the two opposite crossings
(``signoff sim signoff/ketld_crossed.toml pam4``, core extracted), each on
an uncommitted state of the lane that this note's revision commits.

.. list-table::
   :header-rows: 1

   * - Attempt
     - res_bcs_hbt_wcs swing
     - res_wcs_hbt_bcs swing, level RLM
   * - New level plan, four Q9 devices a side, RE_P 0.52 um
     - 1.314 V
     - 1.864 V, 0.956
   * - Eight Q9 devices a side, RE_P 0.52 um
     - 1.444 V
     - 1.948 V, 0.945
   * - Eight Q9 devices a side, RE_P 0.61 um
     - 1.329 V
     - 1.792 V, 0.961

The ratio between the two crossings is 1.36 to 1.41, while a swing of 1.5 V
at one and an RLM of 0.955 at the other allow about 1.29. Q1 and Q2 keep
four Nx=5 devices a side in the drawn core, and their emitter resistance is
the HBT-dependent part that is left. The third attempt is kept, because it
holds every locked row and the RLM at both crossings, and the swing at
res_bcs_hbt_wcs stays in ``signoff/pending`` until the core is redrawn
with more transconductor devices.

The shunt-peaking coils raise the swing at the slow corners. With them in
(commit 788f71f), the pam4 bench of the crossed configuration reads 1.470 V to 1.520 V at res_bcs_hbt_wcs, two of
its three codes still under 1.5 V, and 1.590 V at ff_hot_2v85, which had
read 1.432 V to 1.474 V before the coils (CI run of commit 14c3268). The
swing setting of the architecture, section 12, is the planned fix for what
remains.

29 The coil's loss could not use the kit's wire resistor
========================================================

The first coil cell wrote its series loss as the kit's Rparasitic. Sign-off
resolves a listed cell's subcircuits among the kit's devices and the other
cells, and Rparasitic is neither, so every bench stopped before ngspice ran.
The loss is now a plain resistor inside the coil's lumped model, which is
what Rparasitic holds anyway, with its value from the stated Q. Its first
value, written as an expression of pi, also stopped ngspice, whose
parameter expressions do not know pi; the constant 2 pi 14 GHz is written
out.

30 Coupling between coils cannot be written inside a subcircuit
===============================================================

ngspice resolves a K element only from the top level of a deck. Inside
ketld_array, a coupling of ``L.XLANE1.XLP.LCOIL`` to its neighbour stops
with "coupling to non-existent inductor", because the name is prefixed with
the instance's own path a second time. The same line at the top level
works. The coils' coupling therefore stands in the array's fixture
(benches/array.inc), beside the package, with a comment saying why.

31 The first coil cost RLM at the slow corner
=============================================

With 160 pH at Q 10 and the pre-driver's 8.5 um peaking capacitor, the
pam4 bench at ss_hot read a swing of 1.704 V and a level RLM of 0.9645 at
code 16, against 1.544 V to 1.604 V and 0.965 to 0.969 without coils
(design runs on a configuration whose core was the extracted netlist with
its loads split by hand, working tree of commit 2a6dfa9). The coils raise
the main cursor at 28 GBd, and the extra swing costs RLM as its square,
while the peaking capacitor that carried the output pole still stripped the
pre-driver's degeneration on the edges. The capacitor and the coil were
then sized together: 7.4 um, 7.8 um and 8.5 um against 170 pH to 240 pH for
bandwidth at ss_hot, peaking at ff_cold and tt, and group delay. The
7.8 um capacitor with 180 pH read 0.9677 at ss_hot and 21.4 GHz on that
netlist.

32 The drawn LP and LN bars raised the peaking
==============================================

The redrawn core joins the outer load segments (LP) on Metal4 over the
inner ones' bar (LN), and the extraction finds 15.2 fF between them. LP and
LN swing in antiphase, so that capacitance loads the coils' load ends twice
over. At 180 pH with the 7.8 um capacitor the peaking at ff_cold rose from
0.42 dB on the hand-split netlist to 0.87 dB on the drawn core, close to the
array's 1 dB row. The coil was cut to 170 pH, which reads 0.64 dB at ff_cold
and 22.5 GHz at ss_hot on the drawn core (ac bench, commit 788f71f).

33 The command benches did not see the coil
===========================================

The coil joined the configuration as a cell of its own, but each command
bench lists the cells of its own netlist, and those lists still held three
blocks. The model bench's netlist therefore had no ketld_coil and ngspice
stopped on an unknown subcircuit. Every command bench now lists ketld_coil.
The power-up bench, which reads the netlist itself to find open bases, also
refused the coil's inductor and its loss written as an expression. It now
reads an inductor as a DC path, and a resistance written as an expression
as a schematic's own resistor, since the extractor's leakage ties are
literal numbers.

34 An RC fit missed the output node with its coil
=================================================

The model bench fitted the output node as R / (1 + s R C). On the node with
its coil that form reads C short by about L / R^2, near 60 fF, and misses the
measured impedance by 6 % to 13 % rms up to 60 GHz. The fit is now
(R + s L) / (1 + s R C + s^2 L C), which comes within 0.2 % to 0.4 %, and the
model's swing error on the PRBS13Q run fell from -3.9 % to -8.6 % down to
+1.2 % to -2.5 % (model bench at the four corners, working tree of commit
788f71f).

35 The powered-down lane's current took in the ripple
=====================================================

The array's powered-down lane first read 0.383 mA, averaged over 2 ns that
held 1.75 periods of the 875 MHz ripple, so the ripple's current into the
lane's capacitances did not average out. The bench now averages over two
whole ripple periods and reads 0.320 mA at ss_hot. Two traps of ngspice's
control language met on the way: ``$lane[`` is read as an index into a
list, so ``alter @vsig$lane[acmag]`` left every source at zero (``alter
vsig$lane acmag = 1`` works), and no variable is substituted inside an
``@`` device path, so the straps' currents are written out lane by lane.

36 More front-end instances could not reach 20 mV of offset
===========================================================

The offset bench at ss_hot with 20 samples read an output offset sigma of
45 mV (54 mV with the core from its schematic). With mismatch left on one
group of devices at a time, the input followers alone gave 30.6 mV, the
level-shift followers 17.9 mV, their sinks 9.7 mV, the input followers'
sinks 13.1 mV, the pre-driver pair 12.9 mV, its degeneration 12 mV, its
loads 10.3 mV and the core 15 mV (these group runs took the core from its
schematic). The followers run at close to half their knee current, so one
instance's area factor moves VBE through the emitter resistance and high
injection as well as through IS. Scaled by hand to four times the
instances at a quarter of the density, the front end would still leave
about 24 mV with the core's share, and the core is drawn. The offset is
therefore cancelled by a loop from the outputs into the pre-driver
(working tree of commit aa94b2e).

37 The first correction pair saturated and loaded its integrator
================================================================

The first loop drove an HBT pair whose collectors sat on the cascodes'
emitters C9 and C10. Its bases, at the error amplifier's mirror level near
VCC - 0.74 V, stood 0.36 V above those collectors at ss_hot. Moved to PCN
and PCP, the pair's base current still loaded the integrator's high
impedance node, so the loop gain was about 10 and the offset sigma stayed
at 13.3 mV. The correction pair is now two hv nmos on C9 and C10, and the
loop gain is 56 dB at ss_hot.

38 The correction's range was half the estimate
===============================================

The range was sized from a run with a current source between PCN and PCP,
which takes a current out of one load and puts it into the other, so it
reads twice the output change per milliampere of a pair's differential
current. With a 0.4 mA tail the worst of 20 samples rested at -40.7 mV,
with its correction at the end of its range. The tail is now 1 mA, taken
from the pre-driver's own (9 mA), so the loads' drop is unchanged. The
loads were lengthened from 1.444 um to 1.49 um, which restored the gain
lost with Q9's current (12.63 dB at ss_hot against 12.59 dB before the
loop, ac bench).

39 The offset loop cancelled the static calibration
===================================================

The tone benches set their source's amplitude from a DC sweep of the lane.
With the offset loop the DC transfer is flat, because the loop cancels any
DC input: at tt the sweep read -0.1 mV at -0.1 V of EMF and 0.40 V at 0.3 V.
The calibration now runs a staircase in time with 200 ps levels from rest,
as the model bench's static transfer already did, and the two share one
staircase.

40 The loop first let the supply ripple into the correction pair
================================================================

The first loop drove the correction pair's gates straight from OA and DA.
OA rides VCC on the integrating capacitor, while DA follows VCC only in part
through the mirror's gate capacitance, so the 1 GHz ripple reached the pair
as a differential signal. The psrr row fell to 29.37 dB at ss_cold (sample
13, 3 of 80 samples under 30 dB), against 36.16 dB before the loop. The gates
are now filtered to VEE at 4 MHz (20 kohm and 2 pF a side), which adds 4
degrees of phase at the loop's unity-gain frequency, and the worst sample at
ss_cold reads 38.45 dB (psrr bench, 20 samples, working tree).

41 The error amplifier's tail stood 1.55 V
==========================================

The error amplifier's 4 uA sink had its collector one VBE below the sense
common mode, which at ff_cold and 3.15 V put 1.548 V across it, over the
vce_front row's 1.5 V. An hv nmos cascode from the NCAS line now takes that
voltage, and the sink reads 0.45 V. In the same run the vce bench's new
measure for this sink had taken the name of one in the bias section, so
both printed under one name. The loop's measures now carry names of their own.

42 The offset loop did not lift the sampled RLM
===============================================

``make pam4_samples`` at commit bbf79dc (pam4 bench, 20 samples at ss_hot,
seeds 1 to 20) reads a level RLM of 0.9593 on average with a sigma of
0.0082 over the 60 values, 0.932 at worst (sample 16, code 31), 17 values
under 0.955 and 8 under 0.95 in samples 1, 5, 7, 12, 16 and 20, while the
output offset's sigma is 4.2 mV. The offset is not what takes the RLM down.
The ac bench's static RLM at code 16 spreads as widely over 20 samples
(sigma 0.019, 0.909 at worst, working tree), so the loss is static, and
with mismatch left on one block at a time ketld_bias alone gives a sigma of
0.0104 (0.936 at worst), the core 0.0066 and ketld_pre 0.0033. Inside
ketld_bias no group alone (the reference, the DAC, the helpers with the gate
lines, the tail devices) gives more than 0.003, so the loss follows their
joint error, which sets the ratio of the lane's currents. These runs are
schematic runs of the working tree after commit fc12af3. The RLM with
mismatch is not fixed in this revision and stands in signoff/pending
(rlm_mismatch). A row that holds it waits for the drawing of ketld_bias,
where its reference and DAC are to get their common-centroid arrays.

43 Emitter shunts alone did not reach 1.5 V at the hot low-gain crossing
=========================================================================

The swing setting's first cut shunted the pre-driver's emitters with two
switched rppd bits and no capacitors. At res_bcs_hbt_wcs and 85 C its top
setting read 1.4735 V at a level RLM of 0.9555 on the pam4 bench (working
tree after commit 21699d4, schematic pre-driver and bias, core extracted),
from 1.317 V and 0.9666 with the pins open. The shunts lie beside the
peaking capacitor, so a DC step of 7.5 % at that corner was 5 % at 28 GBd,
and each step took about 0.004 of RLM. The fix was larger steps with a
capacitor beside each shunt resistor (section 46).

44 A temperature share in the loads lifted the high-gain crossing
==================================================================

The gain that the lane loses from 0 C to 85 C, 6.6 % at the low-gain
crossing, was to be recovered by making a quarter of each pre-driver load
rsil (3100 ppm/K) in series with rppd. At res_bcs_hbt_wcs and 85 C the top
setting then read 1.514 V at an RLM of 0.954, but res_wcs_hbt_bcs, which is
also at 85 C and at the high end of rsil's corner, rose from 1.905 V to
2.064 V with the pins open and its RLM fell from 0.960 to 0.949 (pam4
bench, working tree). The two ends of the lane's gain spread are both at
85 C, so a gain that rises with temperature cannot narrow the spread
between them, and rsil's wider corner widens it. The loads stay rppd. A
tail current 6 % higher at that corner, as a PTAT share would give, moved
the top setting's static swing by 0.5 % and its static RLM by less than
0.001 in either the pre-driver or the transconductor (a static run of the
four levels, working tree), so no PTAT share was added either. The drift is
carried instead by the search's margin and its repetition every 20 K
(datasheet, section 7.4), and stands in signoff/pending.

45 The setting's open switches peaked the lane
===============================================

With the switches off, their junction capacitance reaches the emitters
through half of each shunt resistor and acts as more peaking capacitance.
The ac bench read 23.5 GHz at ss_hot where it had read 20.5 GHz, 1.07 dB
of peaking at ff_cold and a step overshoot of 7.1 % (working tree). The
peaking capacitor went from 7.8 um to 7 um, which gives 20.1 GHz at ss_hot
and 0.43 dB at ff_cold.

46 No setting meets both rows at the hot low-gain crossing
==========================================================

With steps of about 8 % at DC (8.5 %, 7.4 % and 6.7 % at ss_hot) and a
capacitor beside each shunt resistor, the steps on the 28 GBd outer pattern
at res_bcs_hbt_wcs and 85 C are 6.3 %, 5.5 % and 4.7 %, and the top
setting reads 1.560 V to 1.612 V at a level RLM of 0.948 (swing bench of
the crossed configuration, CI run of commit 79841ba). Over the three attempts the RLM at that corner falls by
about 0.1 for each volt of swing above 1.3 V, so 1.5 V and 0.955 cannot
both hold there. A static run at the top setting puts 62 % of the level
compression in the core and 38 % in the pre-driver. The search therefore
chooses the setting that clears the swing, and the RLM at that corner
stays in signoff/pending. The core's transconductor holds the rest
(section 28), and it is drawn.

47 The model's transient stalled once it took the setting's zero
================================================================

With the zero of the swing setting written as a factor outside the time
derivative (tzs times ddt of the path's node), the model's staircase run
took steps of about 25 fs and had not finished after 9 minutes at tt and
ss_hot. Written as the derivative of the product, as the other terms are,
the same parameters ran in 0.07 s and gave the same output to 5e-15 V
(model bench, working tree). The model keeps the factor inside ddt and says
so beside it.

48 New instances moved the mismatch draws onto a weak reference
================================================================

After the swing setting was added, the sink headroom with mismatch at
ss_cold read 0.183 V in sample 8 (seed 8) and 0.207 V in sample 19, under
the row's 0.2 V, where the seeds had given 0.246 V at worst before (CI run
of commit 1e3eaeb). The nominal figure did not move (0.276 V). Every
instance draws its mismatch in netlist order, so the twelve new instances
in ketld_pre gave every later device another draw, and with the same deck
less those twelve sample 8 reads 0.268 V again. In sample 8 the reference
device XQR draws a VBE 12.9 mV high, NB and NBT stand 13.5 mV high, and
every sink carries 19 % more current, so the pre-driver's drop takes
0.12 V from the tail node. The fault is the one reference device's spread,
the cause of rlm_mismatch as well (section 42). It is not fixed in this
revision and stands in signoff/pending.

49 The sampled RLM follows Q1's room at full swing
==================================================

``make pam4_samples`` at commit 00b0f9e (pam4 bench, 20 samples at ss_hot,
seeds 1 to 20) read a level RLM of 0.960 on average with a sigma of 0.0073
and 0.925 at worst (sample 18, code 31), four values under 0.95 in samples
18 and 19. ``make attribution`` (commit 12ac9c9 on those decks) reran
samples 18, 19, 3, 4 and 15 with one group's draws held at nominal at a
time, in a copy of the kit's mismatch cards where a held instance still
draws, so every other draw stays in place. Each copy with nothing held
printed its sample's figures exactly. With every draw held the lane reads
0.964 at code 31, so sample 18 loses 0.0385 there and sample 19 0.0324.

At code 31 the RLM of those runs follows the lowest VCE of Q1 and Q2 at
full swing (correlation 0.83), which reads 0.277 V with every draw held. In
sample 18 the base-drive pair Q5 and Q6 puts B3P 48 mV lower against B3N,
and that side's Q1 falls to 0.2205 V while the other reads 0.2652 V.
Holding Q5 and Q6 gives back 0.0298. The DAC sources and the reference
carry B3 56 mV further below VCC and the tail 11 % higher, and holding
ketld_bias gives back 0.0269. In sample 19 B3 sits 87 mV further below VCC,
75 mV of it from the single reference device, whose draw held gives back
0.0173. The helpers take Q3's room instead (its lowest VCE rises from
0.34 V to 0.39 V when they are held). Q1 and Q2 act apart from the room,
through the offset that the loop cancels, and holding them gives back
0.0160 in sample 19. The 16 tail devices give back at most 0.0012, and the
output offset is at most 7.5 mV.

No group drawn alone with every other draw held costs more than 0.0088,
against 0.0385 for the whole draw of sample 18. The groups share one short
margin, which is why no group of ketld_bias alone moved the RLM in section
42. The single reference device and the single helpers are fixed in
section 50. The room for Q1 at full swing is the output stack's, and it is
not changed in this revision.

50 The averaged reference and tail line
=======================================

The reference was one Nx=1 instance and the tail's base line came from two
single helpers outside any loop, so the 32 mA tail spread by 8.1 % to
8.5 % over 20 samples and NBT - NB by 5.7 mV to 6.0 mV (design review,
F2), and the sink headroom with mismatch read 0.183 V at ss_cold (section
48). The reference is now eight Nx=1 instances at 0.2 mA each, fed from the
pin by an nmos diode, an nmos 1:2 and a pmos 1:4 mirror, and the helpers are
groups of eight and sixteen Nx=1 instances at the same density. With
IREF absent at power-up, pull-downs hold the pin and the helpers' base line
CR at VEE.
The bias bench now reads the tail as a current. Over 20 samples at tt
(seeds 1 to 20) the tail's sigma is 1.69 % of its 32.24 mA and NBT - NB
spreads by 1.37 mV, and 20 samples of other seeds (``--seed 101``) read
1.91 % and 1.12 mV. The headroom bench at ss_cold and 2.85 V with 20
samples reads 0.263 V at worst (seed 4), and seed 8 reads 0.275 V
(working tree of the bias change, commit e95d7e1 for the circuit). The
reference, the multiplier and the doubled helper current cost 10.7 mW at
tt (200.6 mW on the pam4 bench, 189.9 mW before).

51 The pin multiplier left the bias step unsettled
==================================================

The first multiplier was one pmos unit of about 300 um2 at 200 uA with a
1:8 output. Its gate node put a pole near 5 ns into the reference loop, and
with 32 pF at CR the bias bench at tt still had 21 % of the NB step moving
between 5 ns and 9 ns after the step. The pmos diode now runs at 400 uA
with short devices, and CR carries 16 pF, which leaves 3.6 % moving at tt
and 8.1 % at ss_hot (12.9 % before the change) with an overshoot of 0.15 %
at most (bias bench, working tree).

52 One short pmos pair spread the multiplier by 1.5 %
======================================================

The hv pmos card draws a length error of about 3 nm for each instance, so a
single short diode and a single short output spread the multiplier by
1.3 % to 1.5 % (a standalone mirror over 60 seeds), and the tail by 2.96 %
at tt (seeds 1 to 20). The diode and the output are now 8 and 16 instances
at 0.6 um, with the nmos side at 1:2, which reads 0.57 % on the standalone
mirror and 1.69 % on the tail (working tree).

53 The multiplier's output stood the supply with IREF absent
=============================================================

With IREF absent the pull-down holds CR at VEE while the pmos output's
gate rises to VCC, so the output took the whole supply, and the power-up
bench read 3.110 V at ff_cold and 3.115 V at ss_hot on power_up_mos, over
its 3.0 V. A series pmos with its gate at VEE (XMPS) now stops conducting
once its source falls to about a threshold, and the output peaks at
2.11 V. In use it drops about 0.13 V. The worst MOSFET is now the nmos
mirror's output at 2.848 V (ff_cold) and 2.883 V (ss_hot) in the bench's
0.8 us of power-down (power_up at 3.15 V, working tree).

54 Unequal helper densities lifted the tail
===========================================

In the first cut the sinks' helpers ran at 217 uA each against the tail
helpers' 199 uA, so NBT stood 2.8 mV above NB and the tail read 33.1 mA.
XRNB went from 3.65 um to 4 um, which puts both groups near 199 uA, NBT
0.15 mV above NB and the tail at 32.19 mA at tt (bias bench, working tree).

55 Two bench faults in the new measurements
===========================================

The headroom bench first read the sixteen pmos outputs' margins in a loop,
and ngspice took ``$unit.nsg13_hv_pmos`` as one variable name, so every
row of the bench read "not measured". The outputs are now listed one by
one. The bias bench divided by the NB step, which a run with no IREF step
makes zero. It now prints the step in mV and prints the ratios only from
4 mV up, so a missing step fails the bias_step row instead of printing a
division by zero.

56 The loop bench passed a loop with positive feedback
======================================================

With the outputs crossed in the top cell, the offset loop feeds back
positively, and the loop bench read a phase margin of 274.24 degrees and
passed, because the phase was unwrapped from its low end wherever that
lay. The phase is now taken as a lag of 0 to 360 degrees from the low end,
so the same loop reads -85.76 degrees, and the output swap is caught by
the loop_margin row with one AC run a corner (loop bench, commit 7668544).

57 KLU lost operating points under mismatch
===========================================

KLU took 8 % to 29 % less time than Sparse 1.3 on the lane's transients
at nominal. On the array's supply rejection it took 2348 Newton iterations
on sample 8 at tt against 299, and on the pam4 bench of the averaged bias
at ss_hot it lost the operating point of sample 16 (seed 16) at code 0
after gmin and source stepping, where Sparse 1.3 runs all three codes
(``make pam4_samples``, working tree). The lane's decks therefore keep
Sparse 1.3. The savings of the sign-off come from the tone windows, the
array's operating point and the faults' rows instead. Time steps coarser
than 1 ps were tried as well and rejected, because a 2 ps step moved the
pam4 swing by 8 mV and its RLM by 0.0014 at tt.

58 The sampled RLM of the averaged bias follows the base-drive pair
===================================================================

``make pam4_samples`` on the averaged bias (commit adb4a78, ss_hot, seeds 1
to 20) reads a level RLM of 0.9627 on average with a sigma of 0.0048, from
0.9602 and 0.0073 before, and 0.9455 at worst (sample 17, code 31). Two of
the 60 values lie under 0.95, in samples 17 and 18 at code 31, and four
under 0.955. ``make attribution`` (commit 842ea42 on those decks, code 31)
holds one group at a time in those two samples. The base-drive pair Q5 and
Q6 gives back the most, 0.0156 in sample 17 and 0.0142 in sample 18 out of
0.0195 and 0.0165 for the whole draw. In sample 17 the pair's draw moves
B3P against B3N by 53 mV from the 18 mV that the lane reads with every
draw held, the DAC sources carry B3 37 mV further below VCC and give back
0.0120, and one side's Q1 reads 0.2239 V at full swing against 0.2715 V
with every draw held. The reference, its multiplier, the helpers and the
tail devices now give back 0.003 at most, and holding some of them lowers
the RLM slightly. The loss is
the room of Q1 at full swing, which the base-drive pair's offset splits
between the two sides. Q5 and Q6 are four Nx=1 instances a side in the
drawn core. The level RLM with mismatch stays in signoff/pending with this
figure until the output stack gets its room at full swing.

59 The sampled tail row ran the bias bench's whole step
=======================================================

The tail_spread row first read the tail current from the bias bench, so
each of its 20 samples ran the 10 ns step transient at 1 ps with the whole
lane, about 95 s a run and 34 core-minutes of the sign-off (CI run of
commit 6ca5679, which took 247.6 core-minutes in all). The tail is now read
by a bench of its own (tail.sp), 2 ns at rest, about 3 s a sample, on the
same placement of the blocks (blocks.inc). Its 20 samples at tt read a
sigma of 1.69 % of the mean, the same as the bias bench's to six digits.

60 The degeneration fault stopped the model bench
=================================================

With the averaged bias, the lane whose pre-driver emitter resistors are
drawn short lost its timestep at 4.8 ns of the model bench's static
staircase at code 0, where the EMF steps to -0.6 V, with Sparse 1.3 and
with KLU alike, so the fault's run crashed and caught nothing (CI run of
commit 6ca5679). The staircase deck now sets rshunt to 1 Gohm, which holds
the timestep there. The clean lane's model figures at tt read the same to
the printed digits but for HD3 of the model, -48.503 dBc against
-48.502 dBc, and the faulted lane reads a setting step of 1.062 dB, which
fails the setting_range row (model bench at tt, working tree).
