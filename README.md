# warden-strip

warden-strip is one channel of a silicon-strip readout front end in IHP SG13G2 at 1.2 V, for X-ray and gamma inspection chips that read many strips per die. A folded-cascode charge-sensitive amplifier (CSA) integrates the strip's charge on a MIM capacitor and is reset by a MOS transistor. Forty copies of that reset device and of its feedback capacitor cancel the CSA's decay and deliver exactly -40 times the detector current to a gm-C CR-RC shaper. A 5-bit code sets the shaper's bias current and so its peaking time. A hold switch stores the peak, and an output buffer that is powered only around its read slot drives the shared read bus. A test-pulse injector on a 5-bit current DAC feeds the CSA input for the peaking-time trim.

```
        TPC[4:0] TP TPEN                                 TC[4:0]
               |                                            |
          +----------+                                 +---------+
          | injector |                                 |  tcdac  |
          +----------+                                 +---------+
               |                                            | shaping current
  strip   +------------------+  IPZ   +------------------------------+     +------+     +--------+
  ------->| IN  csa      OUT |------->| CR stage (C2, gm_d)  RC (gm) |---->| hold |---->| outbuf |--> OUT
  5 pF    | Cf, Mf | Cz, 40 Mf|  VINR  |            shaper            |     +------+     +--------+   bus 1 pF
  1 nA    +------------------+        +------------------------------+       HOLD        EN  RD
```

Every device is sg13_lv MOS, rppd, rhigh or cap_cmim from the IHP SG13G2 kit, and every bias current comes from the bench.

## Results

Figures of the schematic, with junction areas and estimated wire loads, from `signoff run signoff/warden-strip.toml` of RESULTS_RUN. The corners are the configuration's (tt, ss_hot, ss_cold, ff_hot, ff_cold). No block is drawn yet and no model is built, so no figure is extracted or from the model. Rows that miss, or are not met at every corner, are listed with their best figure in signoff/pending.

RESULTS_TABLE

## Blocks

| Block | File | Function |
|---|---|---|
| csa | blocks/csa.spice | PMOS-input folded cascode, Cf of 0.2 pF, reset Mf, 40 pole-zero copies with Cz = 40 Cf, start-up path |
| shaper | blocks/shaper.spice | CR stage around a virtual ground (C2 of 14 pF, gm_d), RC stage (gm_i, gm_f, C_i of 14 pF), triode-degenerated gm cells |
| tcdac | blocks/tcdac.spice | shaping-time current, 5 fixed units plus the code |
| hold | blocks/hold.spice | transmission gate with half-size dummies onto a MIM capacitor |
| outbuf | blocks/outbuf.spice | unity-gain buffer powered by EN, complementary input pairs, read switch closed by RD |
| injector | blocks/injector.spice | 5-bit current DAC steered by TP into Cinj, off while TPEN is low |
| channel | blocks/channel.spice | wiring of the blocks and estimated wire loads (not a sign-off cell) |

## Ports

| Pin | Kind | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IN | analog input | strip, 5 pF and 1 nA in the benches |
| OUT | analog output | read bus, high impedance unless RD is high |
| VREF | bias input | baseline reference, about VDD/2 |
| IBCSA, IBSH, IBBUF, IBINJ | bias inputs | bench reference currents |
| HOLD | digital input | high holds the shaper output |
| EN | digital input | high powers outbuf, raised 100 ns before the read slot |
| RD | digital input | high connects outbuf to OUT |
| TP, TPEN, TPC[4:0] | digital inputs | test pulse strobe, injector enable, test charge code (0.5 MIP a step) |
| TC[4:0] | digital inputs | shaping-time code, a higher code gives a shorter peaking time |

## Trim

The production trim is wstrip.trim. With the injector on at TPC 10, a test pulse is injected and the peaking time of the shaper output is measured at two codes. Because tau follows 1/(N0 + code), the code for 1.5 us is predicted from these two, and its neighbours are measured until the code nearest 1.5 us is bracketed. Every command bench runs this search in its own ngspice process before it measures.

## Use

Two commands set up a fresh machine and run the work. Both build the gm/ID tables (make gmid, written to build/) first.

| Command | What it runs |
|---|---|
| `make function` | the function bench at typical: 10 us supply ramp, trim, start-up time and read gain |
| `make test` | the pytest cases, then `signoff run` on every configuration in signoff/ |

CI runs .ci/run, which installs the Python packages in requirements.txt and then runs the same tests and sign-off.

The project needs these tools on PATH: ngspice (45), GNU make, Python 3.11 with the packages in requirements.txt, and `signoff`, the project's sign-off command. The IHP SG13G2 kit is found under $PDK_ROOT. `signoff run` ends with one line, and only a last line of SIGNOFF PASS means the IP is signed off. SIGNOFF OPEN means that every row that ran was met or is listed in signoff/pending, and SIGNOFF FAIL or ERROR fails CI.

## Folders

| Folder | Contents |
|---|---|
| blocks/ | one SPICE subcircuit a block |
| benches/ | ngspice decks and command benches, one a row of the specification |
| wstrip/ | trim search, measurements, bench wiring and the ngspice session |
| gmid/ | gm/ID table generator (tables go to build/) |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | pytest cases, generated waveform cases (tests/cases/make_cases.py) and planted faults |
| doc/ | design notes and the design review table |
