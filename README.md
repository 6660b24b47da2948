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

## 1 Block diagram

The lane is drawn below as its signal flows.

```
        50R to filtered VCC
 INP/INN --+-- EF Q7,Q8 -- pre-driver Q9,Q10 --+-- EF Q11,Q12 ----- GM --> Q1,Q2 --> Q3,Q4 --> OUTP/OUTN
                       (RE_P with C_P, R_P)    |                   (RE)        (doubler)  (50R to VCC,
                                               +-- attenuator ---- BD --> Q5,Q6 ---^ bases  100 fF)
                                                                         tail = DAC
 IREF, TRIM4..0 --> npn mirror with beta helper, 5-bit DAC --> every sink, DAC and complement current
```

| Cell | File | Contents |
|---|---|---|
| ketld_pre | cells/ketld_pre.spice | input terminations, followers, pre-driver with its peaking capacitor, level shift, attenuator, their sinks |
| ketld_core | cells/ketld_core.spice, layout/ketld_core.py | Q1 to Q6, RE, the 50 ohm loads, R_B, drawn in common centroid |
| ketld_bias | cells/ketld_bias.spice | IREF mirror and beta helper, tail sink, 5-bit DAC with cascoded steering, trim pull-downs |
| ketld | cells/ketld.spice | the three blocks and their estimated wire loads |
| ketld_model | model/ketld.va | Verilog-A model with the top cell's pins, fitted at each corner by the model bench |

The ports of the top cell are listed below.

| Port | Direction | Level at typical |
|---|---|---|
| INP, INN | input | common mode at VCC (AC-coupled source), 400 mVppd |
| OUTP, OUTN | output | common mode VCC - 0.80 V, 1.7 Vppd outer swing at full input |
| IREF | input | 200 uA into the pin, pin at about 1.7 V |
| TRIM4 to TRIM0 | input | static, 0 V or VCC, TRIM4 is the MSB, an open pin reads 0 |
| VCC | supply | 3.0 V with the DSP's ripple |
| VEE | ground | 0 V |

## 2 Results

The table below is the specification table of the sign-off run named under
it, with the project's own rows after the specification's. Every bench
simulates the lane with the core extracted from its layout and the other two
blocks as schematics. The rlm row is judged on the Verilog-A model, which the
model bench fits to the transistors at each corner.

| Row | Limit | Worst | Where | From |
|---|---|---|---|---|
| thd, THD of the 1 GHz tone at the trimmed code | at most 2 % | 0.370 % | ff_cold | extracted core |
| trim_local, THD above the best of the code and its four neighbours | at most 1 dB | 0 dB | every corner | extracted core |
| bw, differential -3 dB bandwidth | at least 12 GHz | 17.19 GHz | ss_hot | extracted core |
| vce, peak VCE of Q1 to Q6 at 3.15 V | at most 1.5 V | 1.177 V | ss_cold | extracted core |
| psrr, supply rejection at 1 GHz, 20 mismatch samples | at least 30 dB | 34.07 dB | ss_cold, sample 19 | extracted core |
| power, supply power | at most 230 mW | 191.9 mW | tt | extracted core |
| rlm, RLM at 28 GBd PAM4 | at least 0.95 | 0.963 | ss_hot | model, fitted to the extracted lane |
| model_hd3, model against transistors at code 16 | at most 3 dB | 1.80 dB | ss_hot | model and extracted core |
| swing_tt, outer-level swing at 28 GBd | at least 1.5 V | 1.661 V | tt, code 31 | extracted core |
| swing, outer-level swing at 28 GBd | at least 1.5 V | 1.579 V | ss_hot | extracted core |
| hd3_trimmed (stretch), HD3 after trim | at most -40 dBc | -50.3 dBc | tt | extracted core |
| bias_step (own row), base-line overshoot on an IREF step | at most 20 % | 1.33 % | ss_hot | extracted core |
| rlm_lane (own row), level RLM of the transistor lane at 28 GBd | at least 0.955 | 0.963 | ss_hot | extracted core |
| model_agreement (own row), model RLM less transistor RLM at the model's trim code | -0.005 to 0.005 | -0.0030 | ss_cold | model and extracted core |
| vce_bias (own row), peak VCE of every HBT in ketld_bias at 3.15 V | at most 1.5 V | 1.311 V | ff_cold | extracted core |
| core_out_ff (own row, ketld_core configuration), output node with its load | at most 220 fF | 172.8 fF | ss_hot | extracted core |

The figures are from `.ci/run` on a clean clone of commit 7b41396 with an
empty HOME, which took 7 minutes. `signoff run signoff/ketld.toml` ended
SIGNOFF PASS with the planted output swap caught by the swing row and the
planted pre-driver slip caught by the rlm row (the model's RLM falls to
0.921 to 0.937), and `signoff run signoff/ketld_core.toml` ended SIGNOFF
PASS with DRC clean, LVS matched and the planted layout fault caught. The
items that are still unmet are project rows in `signoff/pending`, which
signoff does not judge; they are listed at the end of this section.

The model bench reads the model within 1.8 dB of the transistors' HD3 at
code 16 and its RLM 0.0006 to 0.0030 below theirs, and the model's 28 GBd
run takes less than a hundredth of the transistors' CPU time (a ratio of
113 to 247 in every run of the bench on the present model). The trim search on the model
chooses code 0 at every corner, against codes 0 to 2 on the transistors,
which costs at most 0.02 dB of THD (doc/results/trim_model.csv).

Beyond the rows, the pam4 bench reads outer swings of 1.58 V (ss_hot) to
1.77 V (ss_cold), the part of the tail current that follows the supply
ripple is at most 0.33 %, and the front end (Q7 to Q12) peaks at 1.48 V at
3.15 V. The recorded runs outside CI are in doc/results: the 32-code HD3
sweep, the doubler alone against its base drive, the crossed corners, the
power-up, the kicked transient, the datasheet's typical curves and the trim
records. In the kicked run (`make kicked`, commit e7862be) every follower is
back within 0.01 % of its level 1 ns after a 2 mA kick, and NB, NBT and IREF
decay without ringing (IREF within 3.7 % after 5 ns).

These items are unmet and stand in `signoff/pending`:

| Item | Best figure | Reason |
|---|---|---|
| trim_authority | the best code is at most 0.02 dB below code 0 | out of reach after three recorded attempts (design failures, sections 1, 11 and 12) |
| crossed_swing | 1.366 V at res_bcs_hbt_wcs | passive and HBT corners lower the gain together (design failures, section 13) |
| crossed_front_vce | Q9 at 1.527 V at res_bcs_hbt_wcs and 3.15 V | R_P at its low corner drops less from the IREF-set current |
| power_up | XQH and XQHT at 3.15 V with IREF absent | bases open on the IREF pin, no fix in (design failures, section 17) |

The model departs from the plan in one point. Its dynamic term is fitted to
a 64-symbol pattern of 28 GBd edges through the whole lane rather than to a
run of the core alone, because the core's input edges are shaped by the
pre-driver's peaking, and the bench runs three block simulations, not four.

## 3 Tools and commands

The project needs `signoff`, the sign-off command of this machine, with
ngspice 45, OpenVAF, KLayout (with the kit's PCells), Magic and netgen, and
the IHP SG13G2 kit under `PDK_ROOT`. The last line of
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
| `make crossed` | each block's shortest bench at four crossed corners (benches/crossed.toml) |
| `make power_up` | VCC before IREF and after it, at ff_cold and ss_hot and 3.15 V |
| `make kicked` | current kicks into the followers and the bias lines at ff_cold |
| `make curves` | the datasheet's AC response at four corners, PAM4 eye and THD against swing, written to doc/results |
| `make patterns` | rewrites the benches' source patterns from benches/pattern.py |

CI (`.ci/run`) installs the packages, runs the tests, compiles the model,
checks that the committed patterns match their generator and then runs
`signoff run` on every configuration.

## 4 Layout of the project

Benches are plain ngspice decks in benches/, with Python only where a search,
a spectrum or a fit is needed. The measurement and trim code is the package
ketld/ (raw files, coherent tones, PAM4 levels and RLM, the trim search, the
model's fits). The model bench is benches/model.py. The
core's layout is drawn by layout/ketld_core.py with the kit's PCells, and a
picture of it is doc/ketld_core_layout.png. The
design review table, with the coverage of each finding, and the notes on the
design failures met so far are under doc/.
