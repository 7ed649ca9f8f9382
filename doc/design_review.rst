Design review
=============

The plan of the channel was reviewed before design work, and the review table below is the result. Each finding keeps its number (R1 to R9) from the Design review of the first plan. The figures in the last column are from the schematic at the typical corner in the signoff run named in the README's results table, unless another run is named.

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
     - Tracking pole-zero cancellation in the CSA. Forty copies of the reset device on its gate and Cz of forty Cf units run from the CSA output into the shaper's virtual-ground input, which is held at the input's DC level (VINR), so the shaper receives exactly -40 times the detector current.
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
