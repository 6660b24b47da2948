# KETLD

KETLD is one lane of a linear differential modulator driver for an IHP SG13G2
optical-link chip. It takes 400 mVppd from a 50 ohm source and drives
1.5 Vppd of 28 GBd PAM4 into an on-chip 50 ohm termination and 100 fF of
modulator on each side, from one 3.0 V supply (2.85 V to 3.15 V) over 0 C to
85 C. Its output stage is a linearized breakdown-voltage doubler. A second,
inverting pair drives the cascode bases in antiphase, so the output swing is
shared across the npn13G2 stack, and a 5-bit current DAC sets that drive.
The lane has no logic: the five trim pins drive the DAC's steering switches
directly, so no logic bench or digital flow is built. The datasheet is
doc/datasheet.rst, and a Verilog-A model of the lane is model/ketld.va.
Each output's 50 ohm load hangs from VCC through a lumped shunt-peaking
coil, and four lanes on shared supply rails form the array that the
specification asks for as later work.

## 1 Block diagram

The lane is drawn below as its signal flows.

```
        50R to filtered VCC
 INP/INN --+-- EF Q7,Q8 -- pre-driver Q9,Q10 --+-- EF Q11,Q12 ----- GM --> Q1,Q2 --> Q3,Q4 --> OUTP/OUTN
                    (cascodes Q13,Q14, RE_P    |                   (RE)        (doubler)  (50R and coil to VCC,
                     with C_P, R_P,            |
                     SW1,SW0 emitter shunts)   |
                                               +-- attenuator ---- BD --> Q5,Q6 ---^ bases  100 fF)
                                               |                         tail = DAC
                                               +-- correction pair <-- integrator <-- 2 MHz filter <-- OUTP/OUTN (offset loop)
 IREF, TRIM4..0 --> pin diode, x8 multiplier, eight-device npn reference with beta helpers, 5-bit DAC --> every sink, DAC and complement current
```

| Cell | File | Contents |
|---|---|---|
| ketld_pre | cells/ketld_pre.spice | input terminations, followers, cascoded pre-driver with its peaking capacitor and cascode base line, the swing setting's switched emitter shunts, level shift, attenuator, their sinks, and the offset loop (sense filter, error amplifier, integrator, correction pair) |
| ketld_core | cells/ketld_core.spice, layout/ketld_core.py | Q1 to Q6, RE, the 50 ohm loads, R_B, drawn in common centroid |
| ketld_bias | cells/ketld_bias.spice | nmos diode at the IREF pin and a pmos multiplier into an eight-device npn reference, beta helper groups of eight and sixteen, pull-downs at the pin and the helpers' base line, replica gate lines for the hv cascodes, tail sink, 5-bit DAC with cascoded steering, trim pull-downs |
| ketld_coil | cells/ketld_coil.spice | lumped shunt-peaking coil, 170 pH at Q 10, between VCC and a load's supply end |
| ketld | cells/ketld.spice | the three blocks, the two coils and their estimated wire loads |
| ketld_array | cells/ketld_array.spice | four lanes on shared VCC and VEE rails with damped decoupling; benches/array.inc adds the package and the coils' coupling |
| ketld_model | model/ketld.va | Verilog-A model with the top cell's pins, fitted at each corner by the model bench |

The ports of the top cell are listed below.

| Port | Direction | Level at typical |
|---|---|---|
| INP, INN | input | common mode at VCC (AC-coupled source), 400 mVppd; a coupling that holds the pins low while VCC ramps overstresses Q7 to Q10 at 3.15 V (datasheet, section 4) |
| OUTP, OUTN | output | 50 ohm and a 170 pH coil to VCC a side, common mode VCC - 0.81 V, 1.65 V to 1.86 V outer swing at full input over the locked corners with the setting pins open (CI run of commit dc30ef6) |
| IREF | input | 200 uA plus or minus 5 % into the pin, pin at about 1.1 V (one nmos VGS); a lane powered up with IREF absent is powered down, but one whose IREF is removed while it runs above 3.0 V on a hot die draws over 1 mA (datasheet, section 5.3) |
| TRIM4 to TRIM0 | input | static, 0 V or VCC, TRIM4 is the MSB, an open pin reads 0 |
| SW1, SW0 | input | static swing setting 0 to 3, 0 V or VCC, SW1 is the MSB, an open pin reads 0; chosen by the search of the datasheet's section 7.4 |
| VCC | supply | 3.0 V with the DSP's ripple |
| VEE | ground | 0 V |

## 2 Results

The tables below are the rows of the sign-off run named under them, the
specification's first and the project's own after them. Every bench
simulates the lane with the core extracted from its layout, the other two
blocks as schematics and the coils as their lumped model. The rlm row is
judged on the Verilog-A model, which the model bench fits to the
transistors at each corner. The datasheet's section 5 lists every row with
its typical figure at tt beside the worst, generated from the same run.

| Row | Limit | Typical (tt) | Worst | Where |
|---|---|---|---|---|
| thd, THD of the 1 GHz tone at the trimmed code | at most 2 % | 0.353 % | 0.421 % | ff_cold |
| trim_local, THD above the best of the code and its four neighbours | at most 1 dB | 0 dB | 0 dB | every corner |
| bw, differential -3 dB bandwidth | at least 12 GHz | not run | 20.27 GHz | ss_hot |
| vce, peak VCE of Q1 to Q6 at 3.15 V, highest swing setting | at most 1.5 V | 1.201 V | 1.255 V | ff_cold |
| psrr, supply rejection at 1 GHz, 20 mismatch samples | at least 30 dB | not run | 39.30 dB | ss_hot, sample 17 |
| power, supply power | at most 230 mW | 200.6 mW | 200.6 mW | tt |
| rlm, RLM at 28 GBd PAM4 (model) | at least 0.95 | 0.971 | 0.967 | ff_cold |
| model_hd3, model against transistors at code 16 | at most 3 dB | 0.06 dB | 0.97 dB | ss_hot |
| swing_tt, outer-level swing at 28 GBd | at least 1.5 V | 1.744 V | 1.744 V | tt |
| swing, outer-level swing at 28 GBd | at least 1.5 V | 1.744 V | 1.653 V | ss_hot |
| hd3_trimmed (stretch), HD3 after trim | at most -40 dBc | -49.1 dBc | -49.1 dBc | tt |
| bias_step (own), base-line overshoot on an IREF step | at most 20 % | 0.006 % | 0.15 % | ss_hot |
| tail_spread (own), sigma over mean of the 32 mA tail, 20 mismatch samples | at most 0.03 | not run | 0.0169 | tt, seeds 1 to 20 |
| rlm_lane (own), level RLM of the transistor lane at codes 0, 16 and 31 | at least 0.955 | 0.972 | 0.965 | ss_hot |
| model_agreement (own), model RLM less transistor RLM | -0.005 to 0.005 | -0.0026 | -0.0042 | ff_cold |
| vce_bias (own), peak VCE in ketld_bias at 3.15 V | at most 1.5 V | 1.208 V | 1.281 V | ff_cold |
| vce_front (own), peak VCE of Q7 to Q14, the cascode line's sink and the offset loop's HBTs at 3.15 V | at most 1.5 V | 1.073 V | 1.162 V | ff_cold |
| sink_headroom (own), lowest sink VCE at the operating point, 2.85 V | at least 0.2 V | 0.316 V | 0.274 V | ss_hot |
| sink_headroom_mismatch (own), the same with 20 mismatch samples | at least 0.2 V | not run | 0.263 V | ss_cold, sample 4 |
| sink_trough (own), lowest sink VCE through the pattern and the ripple, at rest (pending row headroom_at_rest) | at least 0.17 V | 0.315 V | 0.273 V | ss_hot |
| cascode_margin (own), smallest VDS above VDSAT of every hv cascode and pmos multiplier output | at least 0.1 V | 0.240 V | 0.187 V | ss_hot |
| q1_vce_min (own), lowest VCE of Q1 and Q2, at rest (pending row headroom_at_rest) | at least 0.4 V | 0.615 V | 0.548 V | ss_hot |
| q3_vce_min (own), lowest VCE of Q3 and Q4, at rest (pending row headroom_at_rest) | at least 0.4 V | 0.741 V | 0.702 V | ss_hot |
| power_up_open_base (own), peak VCE of an open-base HBT through 200 ns ramps from a floating source; an AC-coupled source fails it | at most 1.5 V | not run | 0.843 V | ff_cold |
| power_up_vce (own), peak VCE of any HBT through the same ramps and the first 0.8 us of power-down; an AC-coupled source fails it | at most 3.0 V | not run | 2.626 V | ss_hot |
| power_up_mos (own), largest VDS, VGD or VGS of any MOSFET through the same ramps and 0.8 us; XMIO fails it in a lasting power-down at 3.15 V | at most 3.0 V | not run | 2.883 V | ss_hot |
| power_down_current (own), supply current of a lane powered up with IREF absent, pins open; IREF removed from a running lane above 3.0 V on a hot die fails it | at most 1 mA | not run | 0.4675 mA | ff_cold |
| offset_sigma (own), output offset's sigma over 20 samples | at most 20 mV | not run | 4.70 mV | ss_hot |
| rlm_offset (own), level RLM with the source offset by 14.3 mV at the pins | at least 0.95 | not run | 0.961 | ss_hot, -14.3 mV |
| loop_margin (own), offset loop's phase margin | at least 45 deg | 94.2 deg | 93.7 deg | ss_cold |
| loop_unity (own), offset loop's unity-gain frequency | at most 1 MHz | 0.249 MHz | 0.315 MHz | ff_cold |
| group_delay (own), group delay spread, 1 GHz to 14 GHz | at most 5 ps | 1.52 ps | 2.29 ps | ff_cold |
| bw_setting (own), bandwidth at swing settings 1 to 3 | at least 12 GHz | not run | 17.17 GHz | ss_hot, setting 3 |
| model_setting (own), model's gain step to setting 3 less the lane's | -0.2 dB to 0.2 dB | 0.008 dB | 0.019 dB | ss_hot |
| setting_range (own), model's gain step from setting 0 to setting 3 | at least 1.36 dB | 2.11 dB | 2.11 dB | tt |
| input_return_loss (own), worst S11 from 100 MHz to 14 GHz | at most -15 dB | -36.0 dB | -25.3 dB | ss_hot |
| noise_snr (own), level spacing over the output noise, 10 MHz to 40 GHz | at least 23 dB | 46.3 dB | 46.3 dB | ss_hot |
| compression (own), output swing at 1 dB compression, 1 GHz | at least 1.5 V | 3.02 V | 2.59 V | ss_hot |
| core_out_ff (own, ketld_core configuration), output node with its load | at most 220 fF | 165.9 fF | 172.0 fF | ss_hot |

The crossings of passives and HBTs and the ends of the IREF tolerance
(200 uA plus or minus 5 %) form signoff/ketld_crossed.toml, whose rows are
the project's own. Its corners are ss_cold_3v15, ff_hot_2v85,
res_wcs_hbt_bcs, res_bcs_hbt_wcs, the same at 85 C (res_bcs_hbt_wcs_hot),
ss_cold at 210 uA, and ss_hot and ff_cold at 190 uA. Its swing and RLM rows
read the swing bench, which runs the production search for the swing
setting at the corner and then the pam4 pattern at the chosen setting.

| Row | Limit | Worst | Where |
|---|---|---|---|
| swing, outer-level swing at 28 GBd, chosen setting | at least 1.5 V | 1.606 V | ff_hot_2v85, setting 0 |
| vce, peak VCE of Q1 to Q6 at 3.15 V, highest setting | at most 1.5 V | 1.253 V | ss_cold_iref210 |
| vce_front, peak VCE of the front end at 3.15 V | at most 1.5 V | 1.206 V | ff_hot_2v85 |
| vce_bias, peak VCE of every HBT in ketld_bias at 3.15 V | at most 1.5 V | 1.318 V | res_bcs_hbt_wcs |
| rlm_lane, level RLM at 28 GBd, chosen setting | at least 0.955 | 0.9535, not met | res_bcs_hbt_wcs_hot, setting 3, code 31 |
| psrr, 20 mismatch samples | at least 30 dB | 39.17 dB | ss_cold_iref210, sample 17 |
| sink_headroom, 2.85 V | at least 0.2 V | 0.265 V | ss_cold_iref210 |
| sink_trough, 2.85 V, at rest (pending row headroom_at_rest) | at least 0.17 V | 0.256 V | ss_cold_iref210 |
| cascode_margin, 2.85 V | at least 0.1 V | 0.190 V | ss_hot_iref190 |
| q1_vce_min, 2.85 V, at rest (pending row headroom_at_rest) | at least 0.4 V | 0.523 V | res_wcs_hbt_bcs |
| q3_vce_min, 2.85 V, at rest (pending row headroom_at_rest) | at least 0.4 V | 0.661 V | res_wcs_hbt_bcs |
| loop_margin, offset loop's phase margin | at least 45 deg | 93.5 deg | ss_cold_iref210 |
| loop_unity, offset loop's unity-gain frequency | at most 1 MHz | 0.300 MHz | ff_cold_iref190 |

The four-lane array forms signoff/ketld_array.toml, whose rows are the
project's own, at the four locked corners. Lane 2 is the victim and the
lane that is powered down.

| Row | Limit | Worst | Where |
|---|---|---|---|
| array_bw, bandwidth of each lane in the array | at least 20 GHz | 20.25 GHz | ss_hot |
| array_peaking, gain peaking | at most 1 dB | 0.43 dB | ff_cold |
| xtalk_adjacent, from an adjacent aggressor, 1 GHz to 20 GHz | at most -35 dB | -53.0 dB | ff_cold |
| xtalk_next, from a next-but-one aggressor, 1 GHz to 20 GHz | at most -35 dB | -71.4 dB | ff_cold |
| victim_rlm, level RLM with three aggressors running PRBS13Q | at least 0.955 | 0.9661 | ss_hot |
| victim_rlm_change, the same less with quiet aggressors | -0.005 to 0.005 | 0.0001 | ss_hot |
| array_psrr, each lane's output over the package-side ripple at 1 GHz, 20 mismatch samples | at least 30 dB | 34.45 dB | ss_hot, sample 15 |
| supply_peak, ripple on the die over the package-side ripple | at most 2 | 1.38 | ff_cold |
| array_power, four lanes | at most 920 mW | 801.8 mW | tt |
| down_current, a lane with IREF absent beside three running | at most 1 mA | 0.320 mA | ss_hot |
| down_output, that lane's differential output | at most 20 mVpp | 3.82 mV | ss_hot |

The figures are from `.ci/run` on a clean clone of commit dc30ef6 with an
empty HOME, which exited 0 in 39.0 minutes of wall time on 8 cores and
215.4 core-minutes of user time. `signoff run signoff/ketld.toml` ended
SIGNOFF PASS, with the planted output swap caught by the loop_margin row
and the planted pre-driver slip caught by the model's setting_range row.
`signoff run signoff/ketld_core.toml` ended SIGNOFF PASS with DRC clean,
LVS matched and the planted layout fault caught, and `signoff run
signoff/ketld_array.toml` ended SIGNOFF PASS. `signoff run
signoff/ketld_crossed.toml` ended SIGNOFF OPEN, its one failing row being
the level RLM at res_bcs_hbt_wcs_hot (0.9535 at code 31 and 0.9544 at
code 16, setting 3), which stands in `signoff/pending`. The headroom rows
q1_vce_min, q3_vce_min and sink_trough pass in both configurations but are
measured with no input in the bench's transient, so they hold nothing at
full swing (pending row headroom_at_rest).

The bias block's reference is eight Nx=1 instances at the sinks' density,
fed from the IREF pin by an nmos diode and a pmos multiplier, and the
helpers that set the sinks' base line and the tail's are groups of eight
and sixteen, so no single instance sets a current of the lane (design
failures, section 50). Over 20 mismatch samples at tt the 32 mA tail
spreads by 1.69 % (8.1 % to 8.5 % before), the sink headroom with mismatch
at ss_cold reads 0.263 V at worst (0.183 V before), and the supply power
with mismatch at ss_hot spreads from 182.7 mW to 192.7 mW (160.7 mW to
204.8 mW before). The reference, its multiplier and the doubled helper
current cost 10.7 mW at tt.

Two pins, SW1 and SW0, select four gains of the pre-driver in steps of
about 8 % at DC (datasheet, section 7.3), and a production search on a
28 GBd outer-level pattern at code 31 chooses the lowest setting whose
swing reaches 1.546 V (section 7.4). Over the crossed configuration it
chooses setting 0 at six corners, 1 at res_bcs_hbt_wcs and 3 at
res_bcs_hbt_wcs_hot, and every chosen setting gives 1.5 V (1.606 V at
worst, ff_hot_2v85). At res_bcs_hbt_wcs_hot the top setting gives 1.620 V
to 1.675 V with a level RLM of 0.9535 to 0.9552, short of 0.955 at codes
31 and 16 (design failures, sections 43 to 46). `make swing_hold` at
commit 79841ba held the setting chosen at 27 C at 0 C and 85 C at every
locked process corner, 1.597 V at worst.

The characterisation of the datasheet's section 5.3 comes from the same
run: input S11 at -25.3 dB worst, group delay spread 1.05 ps to 2.28 ps,
output noise 2.41 mV rms at tt (SNR 46.3 dB against the PAM4 level
spacing, a .noise estimate), output 1 dB compression at 2.59 Vppd to
3.07 Vppd, and the offset's sigma 4.70 mV.

The model bench reads the model within 0.97 dB of the transistors' HD3 at
code 16 and its RLM from 0.0042 below to 0.0012 above theirs, and its gain
step to the top setting within 0.019 dB of the lane's. The model leaves
out the offset loop, which acts below 0.32 MHz.

The sampled pam4 run (`make pam4_samples` at commit adb4a78,
doc/results/pam4_samples.csv) reads, over 20 mismatch samples at ss_hot,
a level RLM of 0.9627 on average with a sigma of 0.0048 and 0.9455 at
worst (sample 17, code 31), 2 of 60 values under 0.95, with the output
offset's sigma at 4.6 mV. `make attribution` (doc/results/attribution.csv)
reruns samples 17 and 18 at code 31 with one group's mismatch held at
nominal at a time, and the base-drive pair Q5 and Q6 gives back most of the
loss (design failures, sections 49 and 58). The recorded runs at commit
bbf79dc are IREF at plus and minus 10 % (`make iref`) and the overdrive
run (`make overdrive`), made before the swing setting and the averaged
bias. At 180 uA every row held then (swing 1.557 V at ss_hot), and at
220 uA every row but the sampled sink headroom at ss_cold (0.151 V). At
800 mVppd and 3.15 V no HBT passed 1.46 V. The other records in
doc/results (the 32-code HD3 sweep, the doubler alone, the power-up, the
kicked transient, the typical curves, the trim records, the coils at Q 5
and Q 20 and the array's curves) name the older commits that made them in
their headers.

These items are unmet or not built yet, and stand in `signoff/pending`:

| Item | Best figure | Reason |
|---|---|---|
| trim_authority | the best code is at most 0.02 dB below code 0 | out of reach after three recorded attempts (design failures, sections 1, 11 and 12) |
| ketld_crossed:spec:rlm_lane | 0.9535 at res_bcs_hbt_wcs_hot, setting 3, code 31, with 1.620 V of swing | three recorded attempts (design failures, sections 43, 44 and 46); at that corner the RLM falls by about 0.1 for each volt of swing above 1.3 V, and most of the compression is in the core's transconductor |
| rlm_mismatch | 0.9455 at ss_hot, sample 17, code 31 (2 of 60 values under 0.95) | the base-drive pair Q5 and Q6 splits Q1's room at full swing between the sides (make attribution, design failures, section 58); no row holds it yet |
| headroom_at_rest | q1_vce_min, q3_vce_min and sink_trough measured with no input | the headroom bench's amplitude returns as zero after the reset for its operating point (design review, F1) |
| ci_time | 39.0 min and 215.4 core-minutes (dc30ef6) on 8 cores | over the 30 minutes and 180 core-minutes; the averaged bias adds about 23 % to every lane transient, and the drawn pre-driver and bias still have to fit |
| gain_recovery | 6.6 % of gain lost from 0 C to 85 C at the low-gain crossing | both ends of the gain spread are at 85 C, so a gain that rises with temperature lifts the high-gain crossing (design failures, section 44); the search's margin carries the drift |
| power_down_states | 1.79 mA after IREF is removed at 85 C and 3.15 V with fast MOSFETs, XMIO at 3.14 V in a lasting power-down, Q7 and Q8 at 3.15 V with an AC-coupled source (runs at commit 4949d80, blocks as schematics) | the power_up bench powers up from a floating source and reads only 0.8 us of power-down, so no row holds these cases (datasheet, sections 3, 4 and 5.3) |
| pre_drawn, bias_drawn | none yet | ketld_pre and ketld_bias are not drawn yet |

The model departs from the plan in one point. Its dynamic term is fitted to
a 64-symbol pattern of 28 GBd edges through the whole lane rather than to a
run of the core alone, because the core's input edges are shaped by the
pre-driver's peaking, and the bench runs three block simulations, not four.

## 3 Tools and commands

The project needs `signoff`, the sign-off command of this machine, with
ngspice 45, OpenVAF, KLayout (with the kit's PCells), Magic and netgen, and
the IHP SG13G2 kit under `PDK_ROOT`. The kit used here is the open PDK
whose CHANGELOG's newest entry is dated 2024-10-14 and whose versions.txt
lists openvaf 23.5.0, ngspice 43, KLayout 0.30.3 and Magic 8.3.589 (the
simulations run on the ngspice 45 of PATH). The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. What is
not met yet stands in `signoff/pending`, which CI prints.

| Command | What it does |
|---|---|
| `make test` | installs the Python packages of requirements.txt and runs the tests in tests/ |
| `make layout` | draws the core into build/gds/ketld_core.gds (never committed) |
| `make model` | compiles model/ketld.va with OpenVAF into build/model/ketld.osdi |
| `make signoff` | runs `signoff run` on each configuration in signoff/ and prints signoff/pending |
| `make trim_record` | writes the trim codes of the model and the transistors and the code's effect from the last `make signoff` to doc/results |
| `make plot` | redraws doc/ketld_core_layout.png from the GDS |
| `make sweep` | the recorded 32-code HD3 sweep at the four corners, written to doc/results |
| `make doubler` | the doubler alone against its antiphase drive at tt, ss_cold and ss_hot |
| `make iref` | IREF at 180 uA and 220 uA at the four locked corners (pam4, vce, headroom and psrr), written to doc/results/iref_tolerance.csv |
| `make overdrive` | the vce bench at 800 mVppd and the lane's recovery from a doubled input swing, at the four locked corners and 3.15 V, written to doc/results/overdrive.csv |
| `make coil_q` | every coil at Q 5 and Q 20: the array's AC runs at tt, ss_hot and ff_cold and its victim bench at ss_hot, written to doc/results/coil_q.csv |
| `make array_curves` | the datasheet's array curves: lane 2's response at tt, ss_hot and ff_cold and its crosstalk at ss_hot and ff_cold, written to doc/results |
| `make power_up` | VCC before IREF and after it, at ff_cold and ss_hot and 3.15 V, written to doc/results/power_up.csv (the same bench holds four rows in sign-off) |
| `make kicked` | current kicks into the followers and the bias lines at ff_cold |
| `make curves` | the datasheet's AC response at four corners, PAM4 eye and THD against swing, written to doc/results |
| `make patterns` | rewrites the benches' source patterns from benches/pattern.py and benches/array_pattern.py |
| `make pam4_samples` | the pam4 bench at ss_hot with 20 mismatch samples, written to doc/results/pam4_samples.csv with each sample's seed |
| `make attribution` | the sampled pam4 decks of the worst seeds rerun with one group's mismatch held at nominal at a time, written to doc/results/attribution.csv |
| `make tables` | the datasheet's row tables in doc/tables from the last `make signoff` (RUN names the run) |
| `make device_table` | the core's device table of the datasheet, from cells/ketld_core.spice |

CI (`.ci/run`) installs the packages, runs the tests, compiles the model,
checks that the committed patterns and the core's device table match their
generators and then runs `signoff run` on every configuration. Its last
line gives the run's wall time and the user time of every process that it
ran, in core-minutes, whether the run passed or failed.

## 4 Layout of the project

Benches are plain ngspice decks in benches/, with Python only where a search,
a spectrum or a fit is needed. The measurement and trim code is the package
ketld/ (raw files, coherent tones, PAM4 levels and RLM, the trim search, the
model's fits). The model bench is benches/model.py. The
core's layout is drawn by layout/ketld_core.py with the kit's PCells, and a
picture of it is doc/ketld_core_layout.png. The
design review table, with the coverage of each finding, and the notes on the
design failures met so far are under doc/.
