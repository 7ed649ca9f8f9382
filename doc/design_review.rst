Design review
=============

The plan of the channel was reviewed before design work, the first cut was reviewed against its measured figures, and the revised plan was reviewed again. The table below is the result. Each finding keeps its number from the Design review of the first plan (R1 to R9), the Review of the first cut (R10 to R16) and the Review of the revised plan (R17 to R21). C1 and C2 are the two cases of a second review of the plan by the customer. The figures in the last column are from the schematic, with its estimated wire loads, in the signoff run of the working tree of commit 6c9d2b4, unless another run is named. The README's results give the figures of the extracted blocks.

.. list-table::
   :header-rows: 1
   :widths: 6 22 9 33 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - The leakage-biased MOS reset is exponential over the signal swing. A +13 MIP step collapses the CSA output within 0.3 us and a -13 MIP step cuts the reset off, so held values spread from 5 to 17 mV/MIP.
     - blocking
     - Tracking pole-zero cancellation in the CSA. N copies of the reset device on its gate and Cz of N Cf units run from the CSA output into the shaper's virtual-ground input, which is held at the input's DC level (VINR), so the shaper receives exactly -N times the detector current (N is 80 in the second cut).
     - transfer (both polarities, slope mismatch printed), function, tpeak with the row tpeak_amplitude. At tt the nonlinearity is 0.40 % with the slopes of the two signs 1.41 % apart (not yet within the 1 % that the finding asks). tpeak_amplitude reads 3.25 % at tt and 18.86 % at ss_cold (pending: the unit cells' linear range and SHOUT's drain room at 13 MIPs, out of reach at the present noise budget after three attempts recorded in the design notes).
   * - R2
     - Q/Cf alone spends the whole gain window over the MIM corner.
     - blocking
     - With the cancellation the gain is N Q/C2 times gm_i/gm_f times the peak factor, so Cf drops out and C2's MIM corner remains. C_i of MIM in series with gate capacitance moves the gain against it (R17).
     - transfer at every corner and at the crossings (doc/crossings.rst). 14.19 mV/MIP at ss_hot to 16.02 mV/MIP at ff_cold.
   * - R3
     - Peaking time is not tau, and the code's span is too narrow.
     - blocking
     - The cancellation makes the peak equal tau. The code current is nearly geometric with a span of 2.6 (R12), which meets both ends of the code's range at tt.
     - trim_range, tpeak. At tt 0.943 us at code 31 and 2.327 us at code 0. tpeak 1.487 to 1.508 us at codes 4 to 26 over the five corners.
   * - R4
     - Degenerated gm cells cannot have both linear range and gm proportional to the code.
     - blocking
     - Transconductors whose degeneration ratio does not change with the code.
     - gm_sweep design bench, transfer. gm_sweep is a design bench outside the sign-off run and was not run for these figures. transfer at tt: 0.40 %.
   * - R5
     - Baseline offsets pass through the shaper's DC gain.
     - serious
     - A 130 mV core with a DC gain of about 4, and gm_d and gm_i pairs and loads sized for 0.8 mV each.
     - baseline (30 samples). 4.91 mV at tt, met.
   * - R6
     - The ENC budget misses shaper kT/C, the gm/ID ceiling and 1/f area.
     - serious
     - Integrating capacitors of 14 pF, input device at 150 uA with 165 um2 or more of gate area.
     - enc. 366.0 e at tt, 306.9 e at ss_cold, 327.5 e at ff_cold, 410.1 e at ss_hot and 437.7 e at ff_hot (pending).
   * - R7
     - Start-up from a supply ramp takes up to a millisecond.
     - serious
     - A start-up path in the CSA. The function bench starts from a 10 us ramp, places its first event after start-up and prints the time.
     - function (startup row, the later of the CSA output and the held baseline). 510 us at tt, 320 to 710 us over the five corners.
   * - R8
     - Buffer settling has no margin on the real worst step.
     - serious
     - outbuf sized for 100 V/us and a 3 ns time constant into 1.2 pF, input range VREF plus and minus 0.25 V.
     - settle (both orders), buf_step. settle 0.018 to 0.264 mV, buf_step 0.63 to 0.93 % over the five corners.
   * - R9
     - CI time sits at its aim and near the limit on 2 cores.
     - minor
     - Each trim search runs in one ngspice process, predicts the code from two runs and confirms its neighbours. The nine transfer charges share one process.
     - CI log time per bench. The whole sign-off run took 15 minutes on 8 cores (13 for the rows, 2 for the planted fault).
   * - R10
     - ENC is set by the shaper's gm cells and the CSA's bias and replica chain, not by the input device (501.6 e at tt, 730.4 e at ff_cold).
     - blocking
     - N of 80 with C2 of 28 pF; degenerated, filtered sinks and a filtered VINR replica in the CSA; a filtered holder output. The unit cell's loads and tails still carry their whole noise.
     - enc at every corner with the share of each group. 366.0 e at tt, 306.9 to 327.5 e at the cold corners, 410.1 e at ss_hot and 437.7 e at ff_hot (pending). Input device 159.1 e, gm_d 178.5 e and the rest 106.4 e at tt, about 70 e of that from the shaping-time current's generator.
   * - R11
     - The held gain moves with temperature, because gm_i, gm_f and gm_d were three different cells.
     - blocking
     - One unit transconductor: gm_d, gm_i and gm_f are 2, 5 and 1 units on one bias.
     - transfer at every corner; gm_ratio design bench (make gm-ratio, doc/records/gm_ratio.txt). gain 14.19 to 16.02 mV/MIP over the five corners; gm_i/gm_f of the cells 4.83 to 4.88 from -40 to 85 C at codes 0, 16 and 31.
   * - R12
     - The trimmed code is the last one (31) at ss_hot and lies on 8 % steps (code 7) at ss_cold, where the trimmed peaking time is 0.3 % inside its limit, because tau moves about 2.2 times between -40 and 85 C.
     - blocking
     - A PTAT unit current over rhigh, the resistor of the cells' Rb, with a start-up from IBSH, and a nearly geometric code law (25 fixed units plus the three low bits, multiplied by 13/10 with TC3 and 23/14 with TC4).
     - tpeak at every corner and at the crossings, printing the code and the steps to its neighbours; trim_range at tt. Codes 4 (ff_cold) to 26 (ss_hot), tpeak 1.487 to 1.508 us, steps 1.8 to 3.6 %; trim_range 0.943 and 2.327 us. At the four crossings the codes are 8 to 18 and tpeak 1.474 to 1.503 us (doc/crossings.rst).
   * - R13
     - Linearity breaks at ss_hot and ff_cold (7.15 % and 6.92 %), and Mf against its copies is not matched.
     - blocking
     - Class-AB CSA output and CR-stage amplifier; Mf and each copy at 60 um2 for a 0.5 mV threshold sigma. The cause at ss_hot and ff_cold is in the design notes.
     - transfer at every corner; gain_mismatch and linearity_mismatch, transfer with 10 fixed-seed samples at tt. nonlinearity 0.40 % at tt, 2.33 % at ss_hot, 1.28 % at ss_cold, 0.80 % at ff_cold, 3.87 % at ff_hot (pending, the holder bends the line there); mismatch samples 0.09 to 1.10 %, gain 14.60 to 15.16 mV/MIP.
   * - R14
     - The held baseline follows the detector leakage (26 mV at 1 nA, 171 mV at 10 nA).
     - serious
     - An integrating baseline holder returns SHOUT to VREF by a current into IPZ.
     - baseline (30 samples); leakage design bench (make leakage, doc/records/leakage.txt); transfer at ss_cold reads +13 MIPs at OUT. baseline sigma 4.91 mV (30 samples); held baseline 2.63, 2.64 and 2.86 mV at 0.1, 1 and 10 nA at tt; transfer at ss_cold 1.28 %.
   * - R15
     - buf_step overshoots 9.63 % at ff_cold and 7.40 % at ff_hot, and settle reads 0.73 mV at ss_hot.
     - serious
     - Both input pairs fold into a cascoded summing stage, the output sink has its own bias diode, and the compensation is 1.3 kohm and 0.94 pF. x is pulled to VDD while EN is low, so idle buffers on one bus have an operating point.
     - buf_step and settle at every corner and at the crossings; buf_range design deck. buf_step 0.63 to 0.93 %, settle 0.018 to 0.264 mV over the five corners, and at most 0.98 % and 0.134 mV at the crossings.
   * - R16
     - Operating points rest on nodes of tens of gigaohms, so every bench took its operating point by a transient of up to 10 ms.
     - minor
     - A diode-connected PMOS from the CSA output to IN gives IN a DC path. Power-on timers bypass the CSA's filters and speed up the holder's acquisition after the supply ramp. The session and the step decks run ngspice's Newton first, then gmin and source stepping, and where both fail a transient of 3 ms (decks) or 10 ms (session), three to ten times the start-up limit. The design notes (Layout) list where the extracted blocks need it.
     - every deck and command bench at every corner. On the schematic (commit 6c9d2b4) none needed a transient operating point. On the extracted blocks (clean-clone run of commit eb32754) csa_step and sh_step needed the 3 ms transient at ss_cold, and the command benches at ss_cold needed the session's transient ways. With merged fingers and itl1=1000 (commit 5e02592) Newton and stepping converge at ss_cold but for two of each trim's analyses (code 8 among them), and fail at ff_cold, where every analysis takes the 3 ms way (design notes, Layout). The function bench's supply ramp starts from a discharged channel. startup 400 to 700 us on the extracted blocks.
   * - R17
     - With every gm ratio a count, the MIM corner alone fills the gain window.
     - blocking
     - C2 floats and C_i swings across VREF, so neither holds an inverted gate at 1.08 V. C_i is a series composite of MIM and gate capacitance of gate weight 0.7, which moves the gain against the MIM corner through the peak factor.
     - transfer at every corner and at the crossings (doc/crossings.rst). 14.19 mV/MIP at ss_hot (wcs) and 16.02 mV/MIP at ff_cold (bcs), a spread of 1.13 against the MIM corner's 1.22. At the crossings, where the oxide and the MIM move the same way, 16.70 mV/MIP with ss MOS and bcs passives and 13.45 mV/MIP with ff MOS and wcs passives miss the window (pending).
   * - R18
     - gm_d's noise line needs N of 80 or more and C2 of 28 pF or more.
     - serious
     - N of 80, C2 of 28 pF.
     - enc, share of gm_d. gm_d 178.5 e at tt, 202.8 e at ss_hot, 223.0 e at ff_hot.
   * - R19
     - A larger N overloads the slew of the CSA and of the CR-stage amplifier.
     - serious
     - Class-AB output stages in the CSA (about 25 uA quiescent) and in the CR-stage amplifier (about 4 uA quiescent, about 90 uA peaks).
     - csa_step, sh_step and transfer at N of 80, both signs. csa_step 0.87 to 3.68 %, sh_step 1.67 to 2.81 %, slopes of the two signs 1.41 % apart at tt.
   * - R20
     - A noise voltage at IPZ is weighted by (Cz + C2)/N, 0.55 pF.
     - serious
     - VINR behind a 60 us low-pass, about 6 nV/rtHz white-equivalent; the CR-stage amplifier's pair at 40 um2 a side and 6.6 uA.
     - enc, share of the CSA bias, replica and CR-stage amplifier. 95.0 e at tt, 129.3 e at ss_hot; the VINR chain about 21 e at tt in a diagnostic run of the second cut.
   * - R21
     - The baseline holder's bandwidth, loop type and start-up are not pinned.
     - minor
     - A Miller integrator with a loop time constant of 214 us or more. While its own power-on timer runs, a second tail about 13 times the first acquires the baseline fast, so its state is acquired during the CSA's start rather than clamped.
     - leakage design bench; function (startup, held baseline included). startup 320 to 710 us over the five corners, set by the held baseline at every corner.
   * - C1
     - No row is sure to see the output buffer clip at full scale: at 1.08 V and -40 C a buffer that follows only to VREF - 0.12 V passes function, settling and buffer stability.
     - serious
     - transfer reads OUT 30 ns into the read slot, through hold and outbuf into the 1 pF bus, at every corner. The buffer did lose 11.1 mV at VREF - 0.2 V at ss_cold, and its PMOS-side mirror is now a wide-swing cascode.
     - transfer at ss_cold; buf_range design deck (make buf-range, doc/records/buf_range.txt). transfer at ss_cold reads OUT at +/-13 MIPs with a nonlinearity of 1.28 %; buf_range 0.13 mV at VREF - 0.2 V at ss_cold, and 0.73 mV at worst over VREF +/-0.25 V (ff_hot).
   * - C2
     - Mismatch between Mf and its copies breaks linearity, and no row simulates it.
     - blocking
     - Mf and each copy at 60 um2 (sigma of Mf against its copies 1.45 % at 27 C and 1.84 % at -40 C in a 30-seed diagnostic). Rows gain_mismatch and linearity_mismatch in the project's own configuration.
     - transfer with 10 fixed-seed mismatch samples at tt. gain_mismatch 14.60 to 15.16 mV/MIP, linearity_mismatch 0.09 to 1.10 %.
