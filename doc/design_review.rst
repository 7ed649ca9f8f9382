Design review
=============

The plan of the channel was reviewed before design work, the first cut was reviewed against its measured figures, and the revised plan was reviewed again. The table below is the result. Each finding keeps its number from the Design review of the first plan (R1 to R9), the Review of the first cut (R10 to R16) and the Review of the revised plan (R17 to R21). C1 and C2 are the two cases of a second review of the plan by the customer. The figures in the last column are from the schematic in the signoff run named in the README's results table, unless another run is named.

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
     - transfer (both polarities, slope mismatch printed), function, tpeak. At tt: nonlinearity 1.59 %, slope mismatch of the two signs 4.4 % (not yet within the 1 % that the finding asks), tpeak 1.501 us. ss_hot and ff_cold miss linearity (pending).
   * - R2
     - Q/Cf alone spends the whole gain window over the MIM corner.
     - blocking
     - With the cancellation the gain is 40 Q/C2 times gm_i/gm_f, so Cf drops out and C2's MIM corner remains. The term that moves against the MIM corner is planned for the corner work (see the design notes) and is not built yet.
     - transfer at every corner: 15.26 mV/MIP at tt, 18.73 mV/MIP at ff_cold (pending).
   * - R3
     - Peaking time is not tau, and the code's span is too narrow.
     - blocking
     - The cancellation makes the peak equal tau. The code current is I_unit (N0 + code) with a span of 2.8 or more.
     - trim_range, tpeak. At tt: 0.949 us at code 31, 8.17 us at code 0, trimmed 1.501 us at code 15. tpeak met at all five corners (1.474 to 1.540 us).
   * - R4
     - Degenerated gm cells cannot have both linear range and gm proportional to the code.
     - blocking
     - Transconductors whose degeneration ratio does not change with the code.
     - gm_sweep design bench, transfer. gm_sweep is a design bench outside the sign-off run. transfer at tt: 1.59 %.
   * - R5
     - Baseline offsets pass through the shaper's DC gain.
     - serious
     - A 130 mV core with a DC gain of about 4, and gm_d and gm_i pairs and loads sized for 0.8 mV each.
     - baseline (30 samples). 10.40 mV at tt, missed (pending). The runs of one offset a cell are not made yet.
   * - R6
     - The ENC budget misses shaper kT/C, the gm/ID ceiling and 1/f area.
     - serious
     - Integrating capacitors of 14 pF, input device at 150 uA with 165 um2 or more of gate area.
     - enc. 501.6 e at tt, missed at every corner (pending).
   * - R7
     - Start-up from a supply ramp takes up to a millisecond.
     - serious
     - A start-up path in the CSA. The function bench starts from a 10 us ramp, places its first event after start-up and prints the time.
     - function (startup row). 116 us at tt, 286 us at ff_cold, met at all five corners.
   * - R8
     - Buffer settling has no margin on the real worst step.
     - serious
     - outbuf sized for 100 V/us and a 3 ns time constant into 1.2 pF, input range VREF plus and minus 0.25 V.
     - settle (both orders), buf_step. settle 0.055 mV at tt, 0.73 mV at ss_hot (pending); buf_step 2.41 % at tt, 9.63 % at ff_cold (pending).
   * - R9
     - CI time sits at its aim and near the limit on 2 cores.
     - minor
     - Each trim search runs in one ngspice process, predicts the code from two runs and confirms its neighbours. The nine transfer charges share one process.
     - CI log time per bench. The whole sign-off run took 10.5 minutes on 8 cores (72 CPU-minutes).
   * - R10
     - ENC is set by the shaper's gm cells and the CSA's bias and replica chain, not by the input device (501.6 e at tt, 730.4 e at ff_cold).
     - blocking
     - N of 80 with C2 of 28 pF; degenerated, filtered sinks and a filtered VINR replica in the CSA; a filtered holder output. The unit cell's loads and tails still carry their whole noise.
     - enc at every corner with the share of each group. enc: 359.1 e at tt, 299.4 to 323.4 e at the cold corners, 400.9 e at ss_hot and 435.7 e at ff_hot (pending). Input device 158.9 e and gm_d 178.6 e at tt.
   * - R11
     - The held gain moves with temperature, because gm_i, gm_f and gm_d were three different cells.
     - blocking
     - One unit transconductor: gm_d, gm_i and gm_f are 2, 5 and 1 units on one bias.
     - transfer at every corner; gm_ratio design bench (make gm-ratio, doc/records/gm_ratio.txt). gain 14.22 to 15.87 mV/MIP over the five corners; gm_i/gm_f of the cells 4.84 to 4.89 from -40 to 85 C at codes 0, 16 and 31.
   * - R13
     - Linearity breaks at ss_hot and ff_cold (7.15 % and 6.92 %), and Mf against its copies is not matched.
     - blocking
     - Class-AB CSA output and CR-stage amplifier; Mf and each copy at 60 um2 for a 0.5 mV threshold sigma. The cause at ss_hot and ff_cold is in the design notes.
     - transfer at every corner; gain_mismatch and linearity_mismatch, transfer with 10 fixed-seed samples at tt. nonlinearity 0.27 % at tt, 2.15 % at ss_hot, 0.79 % at ff_cold, 3.94 % at ff_hot (pending, the holder bends the line there); mismatch samples 0.13 to 0.88 %, gain 14.64 to 15.23 mV/MIP.
   * - R14
     - The held baseline follows the detector leakage (26 mV at 1 nA, 171 mV at 10 nA).
     - serious
     - An integrating baseline holder returns SHOUT to VREF by a current into IPZ.
     - baseline (30 samples); leakage design bench (make leakage, doc/records/leakage.txt); transfer at ss_cold reads +13 MIPs at OUT. baseline sigma 2.77 mV (30 samples); held baseline 1.01, 1.03 and 1.22 mV at 0.1, 1 and 10 nA at tt; transfer at ss_cold 1.23 %.
   * - R17
     - With every gm ratio a count, the MIM corner alone fills the gain window.
     - blocking
     - C2 floats and C_i swings across VREF, so neither holds an inverted gate at 1.08 V. C_i is a series composite of MIM and gate capacitance of gate weight 0.7, which moves the gain against the MIM corner through the peak factor.
     - transfer at every corner. 14.22 mV/MIP at ss_hot (wcs) and 15.87 mV/MIP at ff_cold (bcs), a spread of 1.12 against the MIM corner's 1.22. The crossings are not run yet.
   * - R18
     - gm_d's noise line needs N of 80 or more and C2 of 28 pF or more.
     - serious
     - N of 80, C2 of 28 pF.
     - enc, share of gm_d. gm_d 178.6 e at tt, 203.0 e at ss_hot, 224.6 e at ff_hot.
   * - R19
     - A larger N overloads the slew of the CSA and of the CR-stage amplifier.
     - serious
     - Class-AB output stages in the CSA (about 25 uA quiescent) and in the CR-stage amplifier (about 4 uA quiescent, about 90 uA peaks).
     - csa_step, sh_step and transfer at N of 80, both signs. csa_step 0.88 to 3.69 %, sh_step 2.12 to 3.14 % (.ci/run on 02fa898), slopes of the two signs 0.95 % apart at tt.
   * - R20
     - A noise voltage at IPZ is weighted by (Cz + C2)/N, 0.55 pF.
     - serious
     - VINR behind a 60 us low-pass, about 6 nV/rtHz white-equivalent; the CR-stage amplifier's pair at 40 um2 a side and 6.6 uA.
     - enc, share of the CSA bias, replica and CR-stage amplifier. CSA bias, VINR and CR-stage amplifier 94.9 e at tt, 128.9 e at ss_hot; the VINR chain about 21 e at tt in a diagnostic run.
   * - R21
     - The baseline holder's bandwidth, loop type and start-up are not pinned.
     - minor
     - A Miller integrator with a loop time constant of 326 us or more (0.1 to 10 nA, every corner but ss_cold, design deck). The clamp of its state at start-up is not built (pending).
     - leakage design bench; function (startup) with the holder. startup 124 to 219 us over the five corners with the holder in.
   * - C1
     - No row is sure to see the output buffer clip at full scale: at 1.08 V and -40 C a buffer that follows only to VREF - 0.12 V passes function, settling and buffer stability.
     - serious
     - transfer reads OUT 30 ns into the read slot, through hold and outbuf into the 1 pF bus, at every corner. The buffer did lose 11.1 mV at VREF - 0.2 V at ss_cold, and its PMOS-side mirror is now a wide-swing cascode.
     - transfer at ss_cold; buf_range design deck (make buf-range, doc/records/buf_range.txt): 0.05 mV at VREF - 0.2 V at ss_cold. transfer at ss_cold reads OUT at +/-13 MIPs with a nonlinearity of 1.23 %.
   * - C2
     - Mismatch between Mf and its copies breaks linearity, and no row simulates it.
     - blocking
     - Mf and each copy at 60 um2 (sigma of Mf against its copies 1.45 % at 27 C and 1.84 % at -40 C in a 30-seed diagnostic). Rows gain_mismatch and linearity_mismatch in the project's own configuration.
     - transfer with 10 fixed-seed mismatch samples at tt. gain_mismatch 14.64 to 15.23 mV/MIP, linearity_mismatch 0.13 to 0.88 %.
