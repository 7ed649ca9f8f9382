# warden-strip

warden-strip is one channel of a silicon-strip readout front end in IHP SG13G2 at 1.2 V, for X-ray and gamma inspection chips that read many strips per die. A folded-cascode charge-sensitive amplifier (CSA) integrates the strip's charge on a MIM capacitor and is reset by a MOS transistor. Eighty copies of that reset device and of its feedback capacitor cancel the CSA's decay and deliver exactly -80 times the detector current to a gm-C CR-RC shaper, whose transconductors are whole numbers of one unit cell. An integrating holder returns the shaper's baseline to VREF. A 5-bit code sets the shaper's bias current and so its peaking time. A hold switch stores the peak, and an output buffer that is powered only around its read slot drives the shared read bus. A test-pulse injector on a 5-bit current DAC feeds the CSA input for the peaking-time trim.

```
        TPC[4:0] TP TPEN                                 TC[4:0]
               |                                            |
          +----------+                                 +---------+
          | injector |                                 |  tcdac  |
          +----------+                                 +---------+
               |                                            | shaping current
  strip   +------------------+  IPZ   +------------------------------+     +------+     +--------+
  ------->| IN  csa      OUT |------->| CR stage (C2, gm_d)  RC (gm) |---->| hold |---->| outbuf |--> OUT
  5 pF    | Cf, Mf | Cz, 80 Mf|  VINR  |            shaper            |     +------+     +--------+   bus 1 pF
  1 nA    +------------------+        +------------------------------+       HOLD        EN  RD
```

Every device is sg13_lv MOS, rppd, rhigh or cap_cmim from the IHP SG13G2 kit, and every bias current comes from the bench.

## Results

Figures of the extracted layouts of the CSA, the shaper, the shaping-time DAC, the hold and the output buffer (Magic's extraction, reduced by layout/reduce.py), with the injector as a schematic, from `.ci/run` on a clean clone of commit eb51f83 (2026-12-25, 8 cores, 47 minutes: gm/ID tables, layouts, extraction and pytest 3 minutes, signoff/csa.toml 1.6 minutes, signoff/shaper.toml 5.5 minutes, the channel's rows in signoff/warden-strip.toml 33 minutes and its planted fault 4.3 minutes). The run ended SIGNOFF PASS for csa and shaper and SIGNOFF OPEN for warden-strip, whose misses are all in signoff/pending. signoff prints the channel's rows as met "on the schematic", because the injector in their benches has no layout; every other block in them is extracted. The corners are the configuration's (tt, ss_hot, ss_cold, ff_cold, ff_hot). No model is built, so no figure is from the model.

| Row | Limit | tt | Other corners | Status |
|---|---|---|---|---|
| function at typical (read gain, mV/MIP) | 13.5 to 16.5 | 14.55 | | met |
| function at every corner (mV/MIP) | 13.5 to 16.5 | 14.55 | 13.83 at ss_hot, 14.41 at ss_cold, 15.42 at ff_cold, 14.62 at ff_hot | met |
| held gain after trim (mV/MIP) | 13.5 to 16.5 | 14.55 | 13.78 at ss_hot, 14.67 at ss_cold, 15.55 at ff_cold, 14.39 at ff_hot | met |
| ENC at 5 pF and 1 nA (e- rms) | 400 or less | 368.7 | 414.4 at ss_hot, 308.9 at ss_cold, 326.8 at ff_cold, 440.2 at ff_hot | missed at ss_hot and ff_hot, pending |
| peaking time after trim (us) | 1.455 to 1.545 | 1.482 (code 15) | 1.503 at ss_hot, 1.493 at ss_cold, 1.481 at ff_cold, 1.497 at ff_hot | met |
| nonlinearity over +/-13 MIPs (% of full scale) | 3 or less | 0.82 | 2.40 at ss_hot, 1.35 at ss_cold, 0.65 at ff_cold, 3.70 at ff_hot | missed at ff_hot, pending |
| settling 30 ns into the slot (mV) | 0.4 or less | 0.124 | 0.156 at ss_hot, 0.251 at ss_cold, 0.167 at ff_cold, 0.162 at ff_hot | met |
| baseline sigma, 30 mismatch samples (mV) | 10 or less | 4.58 | tt only | met |
| power at typical (uW) | 500 or less | 328.9 | tt only | met |
| shortest peaking time of the code (us) | 1.0 or less | 0.961 | tt only | met |
| longest peaking time of the code (us) | 2.2 or more | 2.387 | tt only | met |
| CSA step overshoot (%), signoff/csa.toml | 5 or less | 4.03 | 1.07 at ss_hot, 2.87 at ss_cold, 3.25 at ff_cold, 3.97 at ff_hot | met (SIGNOFF PASS) |
| shaper step overshoot (%), signoff/shaper.toml | 5 or less | 2.24 | 2.43 at ss_hot, 1.73 at ss_cold, 2.95 at ff_cold, 2.95 at ff_hot | met (SIGNOFF PASS) |
| buffer step overshoot (%) | 5 or less | 0.90 | 0.59 to 0.71 | met |
| start-up after a 10 us supply ramp, CSA and held baseline (us) | 1000 or less | 500 | 700 at ss_hot, 320 at ss_cold, 440 at ff_cold, 400 at ff_hot | met |
| model against the transistors (%) | 3 or less | | | no model yet, pending |
| held gain, 10 mismatch samples at tt (mV/MIP) | 13.5 to 16.5 | 14.31 to 14.68 | | met (project's own row) |
| nonlinearity, 10 mismatch samples at tt (%) | 3 or less | 0.14 to 1.12 | | met (project's own row) |
| peaking time at test charges of 1 and 13 MIPs, both edges, against 5 MIPs (%) | 1 or less | 2.96 | 12.97 at ss_hot, 17.15 at ss_cold, 6.29 at ff_cold, 5.06 at ff_hot | missed at every corner, pending (project's own row) |
| test-pulse charge sigma/mean, 30 samples (stretch) | 0.02 or less | 0.0117 | tt only | met |

The ENC shares that the enc bench prints at tt are 172.8 e for the leakage and reset, 157.1 e for the input device, 98.2 e for the CSA bias, VINR replica and CR-stage amplifier, 182.5 e for gm_d, 163.6 e for gm_i and gm_f, and 106.2 e for the rest. The trim picks code 15 at tt, 27 at ss_hot, 21 at ss_cold, 5 at ff_cold and 10 at ff_hot. Start-up is the later of the CSA output and the held baseline (SHOUT) settling. The planted faults are caught: a Cz unit's strap drawn to IN and Cz of 60 units in the schematic fail LVS of the drawn CSA, and the hold wired to IPZ fails function at typical. The mismatch samples read other values than in the clean-clone run of 355cbc0 (14.31 to 14.89 mV/MIP and 0.17 to 1.54 %), whose layouts had no substrate ties beside the tall and long nmos (design notes, Layout); why the draws moved with the layout was not looked into. In this run signoff notes an operating point from ngspice's transient fallback in csa_step at ff_cold, settle at ss_cold and sh_step at tt, and the command benches' sessions take a 3 ms transient wherever Newton and stepping fail (design notes, Layout). CI aims at 30 minutes; it took 47 minutes in this run and 28 in the clean-clone run of 1d92ad7, whose layouts had no such ties, most of it in the channel's rows both times; why that time varies was not looked into. The crossings in doc/crossings.rst are from the schematics with their estimated wire loads (commit 6c9d2b4), before the blocks were drawn.

## Blocks

| Block | File | Function |
|---|---|---|
| csa | blocks/csa.spice | PMOS-input folded cascode with a class-AB output, Cf of 0.2 pF, reset Mf, 80 pole-zero copies with Cz = 80 Cf, filtered VINR replica, start-up path, power-on bypass of its filters, DC path into IN |
| shaper | blocks/shaper.spice | class-AB CR stage around a virtual ground (C2 of 28 pF, gm_d of 2 units), RC stage (gm_i of 5 units, gm_f of 1 unit, C_i of MIM in series with gate capacitance), one triode-degenerated unit transconductor, integrating baseline holder with a fast power-on acquisition |
| tcdac | blocks/tcdac.spice | shaping-time current: a PTAT unit over rhigh with its start-up from IBSH, 25 fixed units plus the three low bits, multiplied by 13/10 (TC3) and 23/14 (TC4) |
| hold | blocks/hold.spice | transmission gate with half-size dummies onto a MIM capacitor |
| outbuf | blocks/outbuf.spice | unity-gain buffer powered by EN, complementary input pairs folded into a cascoded summing stage, read switch closed by RD |
| injector | blocks/injector.spice | 5-bit current DAC steered by TP into Cinj, off while TPEN is low |
| channel | blocks/channel.spice | wiring of the blocks and estimated wire loads between them (not a sign-off cell) |

## Layout

The CSA, the shaper, the shaping-time DAC, the hold and the output buffer are drawn by one gdstk script each in layout/, from device cells of the kit's PCells exported through KLayout. Each block is DRC clean in the kit's KLayout deck and matches its schematic in LVS (Magic and netgen, through signoff). The channel's rows and the stability rows simulate Magic's extraction of each drawn block, reduced by layout/reduce.py (capacitance only, every capacitance kept, identical parallel fingers written as one instance with a multiplier). The injector has no layout yet and stays a schematic.

| Block | Script | Area (um2) | Size (um) | Matching |
|---|---|---|---|---|
| csa | layout/csa.py | 156800 | 223 x 704 | input device of 40 fingers in one row with a dummy at each end; Mf at the centre of a 9 x 9 array of its copies; Cf at the centre of a 9 x 9 array of the Cz units |
| shaper | layout/shaper.py | 204490 | 440 x 465 | the eight unit transconductors in one row, D I I F I I I D; A B B A input pairs, side-by-side tails, triode devices and loads; C2, C_i and the gate-capacitance devices as arrays of their unit |
| tcdac | layout/tcdac.py | 30457 | 259 x 118 | low-bit mirror as a point-symmetric 2 x 19 array with the reference units spread among the code units |
| hold | layout/hold.py | 3533 | 91 x 39 | switch and half-size dummies side by side, hold capacitor beside them |
| outbuf | layout/outbuf.py | 8997 | 123 x 73 | input pairs and loads as identical devices side by side, folding devices in mirror order |

The areas are signoff's figures (CELL.area_um2) in the run of the results above. Pictures of the layouts are doc/csa_layout.png, doc/shaper_layout.png, doc/tcdac_layout.png, doc/hold_layout.png and doc/outbuf_layout.png (make layout-png).

## Ports

| Pin | Kind | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IN | analog input | strip, 5 pF; its leakage (1 nA in the benches) must flow into IN, since leakage drawn out of IN rails the CSA |
| OUT | analog output | read bus, high impedance unless RD is high |
| VREF | bias input | baseline reference, about VDD/2 |
| IBCSA, IBSH, IBBUF, IBINJ | bias inputs | bench reference currents |
| HOLD | digital input | high holds the shaper output |
| EN | digital input | high powers outbuf, raised 100 ns before the read slot |
| RD | digital input | high connects outbuf to OUT |
| TP, TPEN, TPC[4:0] | digital inputs | test pulse strobe, injector enable, test charge code (0.5 MIP a step) |
| TC[4:0] | digital inputs | shaping-time code, a higher code gives a shorter peaking time |

## Trim

The production trim is wstrip.trim. With the injector on at TPC 10, a test pulse is injected and the peaking time of the shaper output is measured at two codes. Each code step multiplies the shaping current by nearly the same ratio (1.7 to 3.8 % at tt), and log tpeak is close to a straight line in the code. The code for 1.5 us is predicted from the two points, and its neighbours are measured until the code nearest 1.5 us is bracketed. Every command bench runs this search in its own ngspice process before it measures. A code holds the peaking time only at the supply and temperature at which it was trimmed, so the trim is repeated whenever either moves.

## Use

These commands set up a fresh machine and run the work. Each builds the gm/ID tables (make gmid, written to build/) first.

| Command | What it runs |
|---|---|
| `make layout` | the GDS of every drawn block, in build/gds/ |
| `make extracted` | the layouts, then signoff's extraction of each (build/extracted/) and its reduction (build/reduced/) |
| `make layout-png` | the layout pictures in doc/ |
| `make function` | the function bench at typical: 10 us supply ramp, trim, start-up time and read gain |
| `make test` | the pytest cases, then `signoff run` on every configuration in signoff/ |
| `make records` | the design benches outside the sign-off (buffer input range, gm_i/gm_f over temperature and code, held baseline against leakage), written to doc/records/ |
| `make crossings` | each block's shortest bench and the held gain at the four crossings of crossings/warden-strip.toml, written to doc/crossings.rst |

CI runs .ci/run, which installs the Python packages in requirements.txt and then runs the same tests and sign-off.

The project needs these tools on PATH: ngspice (45), KLayout (0.30), GNU make, Python 3.11 with the packages in requirements.txt (gdstk draws the layouts), and `signoff`, the project's sign-off command, which runs the kit's KLayout DRC deck, Magic and netgen. The IHP SG13G2 kit is found under $PDK_ROOT. `signoff run` ends with one line, and only a last line of SIGNOFF PASS means the IP is signed off. SIGNOFF OPEN means that every row that ran was met or is listed in signoff/pending, and SIGNOFF FAIL or ERROR fails CI.

## Folders

| Folder | Contents |
|---|---|
| blocks/ | one SPICE subcircuit a block |
| layout/ | gdstk scripts of the drawn blocks, the PCell export, the extraction's reduction |
| benches/ | ngspice decks and command benches, one a row of the specification |
| wstrip/ | trim search, measurements, bench wiring and the ngspice session |
| gmid/ | gm/ID table generator (tables go to build/) |
| signoff/ | sign-off configuration, locked limits and the pending list |
| crossings/ | the crossings' configuration, which adds four corners to the channel's, and the writer of doc/crossings.rst |
| tests/ | pytest cases, generated waveform cases (tests/cases/make_cases.py) and planted faults |
| doc/ | design notes and the design review table |
