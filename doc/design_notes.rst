Design notes
============

Each design failure met while the channel was built, with its cause and its fix, first for
the first cut, then for the second cut of the CSA and shaper, then for the corner work on
the trim, the buffer and the start-up, and then for the layout. Unless another run is named, a figure is from the schematic at tt, in a run of the bench named
beside it (signoff sim signoff/warden-strip.toml BENCH --corner tt) on the netlist of that
time, which later changes may have moved. The figures of the present netlist are in the
README's results.

=========
First cut
=========

CSA
---

Operating point not found
   ngspice's Newton, gmin and source stepping all fail on the whole channel from a cold
   start, and its own fallback (10 us of transient) leaves a point from which SHOUT drifts by
   200 mV in the first microseconds. The trim then saw no pulse. The cause is the sink-gate
   filter and the reset gate, which hold their nodes through idle diodes near 25 Gohm, and
   the start-up path, without which source stepping converges. Every analysis now takes its
   operating point as Newton from the last solution, else 10 ms of transient in 5 us steps.
   That transient fails at its first time point in some mismatch samples, so the command
   benches try two more ways (from rest, in 5 us and 2 us steps) before they give up.

Operating point after a failed way
   With Cz at 30 units (the planted slip) the trim at tt failed at code 18 right after code
   17: Newton from the last solution failed, and every transient way after it failed at its
   first time point, from the state the failed way had left. The session now resets the
   circuit (parameters kept, code set again) before it tries the next way, and the search
   then runs through.

VINR latched high at power-up
   With the cascode gate filtered (see Noise, under Shaper), the replica's cascode came on
   only tens of microseconds after the supply ramp. Meanwhile its PMOS source charged VINR to the top,
   the replica finger turned off, and its sink fell into triode, which holds that state: at
   ss_cold the function bench read -0.08 mV/MIP. The replica's cascode now takes the
   unfiltered gate. VINR still rises to 1.0 V for about 20 us after the ramp at ss_cold
   before it settles, so the replica needs a start-up clamp. Open.

VINR above IN
   The reference finger at 10 um set VINR 22 mV above IN, so the pole-zero copies saw another
   source voltage than Mf. A 5.6 um finger sets VINR within 0.3 mV of IN. This did not move
   the mismatch of the two signs: transfer at tt gave a slope mismatch of 10.2 % and a
   nonlinearity of 4.02 % after the fix as before it (see Linearity below).

Linearity: the two signs of charge
   transfer at tt read a held gain 10.2 % higher for positive than for negative charge
   (nonlinearity 4.02 % against 3 %). Three attempts, each from transfer at tt on the
   schematic:

   1. The VINR finger above: no change.
   2. Four times the class-A sink of the CR stage's amplifier (shaper_ota), on the guess that
      it slewed: the ratio of the two signs at 13 MIPs moved from 1.11 to about 1.10. Not kept.
   3. The cause, found with a 0 V probe between CSA and shaper and an ideal 100 ns current
      pulse in place of the CSA (a diagnostic copy, not the product): the shaper alone held
      both signs within 0.1 %, and the copies matched Mf within 1 %, but the CSA's output
      stage sank only 20 uA into the 8 pF of Cz. For positive charge the output slewed for
      0.5 us, overshot and came back, so the current into the shaper carried 50 % more
      charge at 0.5 us than at its end; the shaper weighs charge by its arrival time and
      read that pulse 10 % high. The output stage now runs at 60 uA each way (three times
      the width and sink), and Cc is 2 pF in place of 4 pF because the pole of the Cz load
      moved up with the output stage's gm. transfer at tt: nonlinearity 1.56 %, gain
      15.27 mV/MIP; csa_step overshoot 0.89 %; function_tt 15.07 mV/MIP (signoff sim
      transfer csa_step function --corner tt, schematic).

   Still open: above its rest level the CSA's open-loop gain reads about 1000 (IN moves
   0.22 mV for +219 mV of output), so about 3 % of a -13 MIP charge stays on the input node
   until the reset removes it. The 86 dB loop gain that the gain row needs at every corner
   (Design review of the first plan, R2) belongs to the corner work.

Step overshoot read against a flat line
   The CSA output decays through the reset with about 5 us, so a flat settled value read the
   decay as overshoot, and the first figures also carried the drift of the operating point
   above. The overshoot is now read against a line fitted after the step (wstrip.measure).

Shaper
------

Floating bias
   The PMOS bias of the gm cells had no DC path in one revision. Every bias now comes from a
   diode of the code current.

Triode compression
   The triode degeneration compressed the gain at large inputs because its overdrive was
   fixed. Its gate is now held a fixed offset (Ib Rb plus a weak-inversion Vgs) above the
   source midpoint, so the overdrive follows the common mode and the code current.

Gain moved with the code
   A degeneration resistor of fixed value made gm_i/gm_f, and so the gain, move with the
   code. Both cells now scale their degeneration with the same code current (R4).

gm saturation and load triode
   gm_i saturated at the top of the swing, and its mirror load entered triode at 1.08 V.
   gm_i has wider loads and its own tail, and the mirrors are longer.

Amplifier overshoot
   The CR stage's two-stage amplifier overshot by 39 % with the CSA's Cz on its input. A
   62 kohm zero resistor and 1.5 pF of Miller capacitance bring it to 3.7 % (sh_step).

Noise
   The enc bench gave 578 e at tt and 1825 e at ff_cold against the specification's 400 e
   (signoff run, schematic). The per-device contributions of .noise (integrated, sqrnoise)
   at tt put 55 % of the output noise power in the CSA, of which the input device was only
   8 % and the bias chain of the VINR replica and of the cascode gate 34 %, and 22 % and
   12 % in gm_d and gm_i. At ff_cold the VINR replica alone gave 97 %, because VINR reaches
   the shaper input one to one.

   Attempt 1: VINR as a 5 kHz low-pass of the replica (3 Mohm of rhigh, 10 pF) and the
   cascode gate as a 10 kHz low-pass of its diode (3 Mohm, 5 pF). enc at tt: 474 e (signoff
   sim, schematic). At ss_cold the VINR filter left the channel on a false operating point
   (the sink gate at 0.31 V in place of 0.40 V, VINR at 1.07 V), from which the trim read
   4.9 us at code 8 and the transient operating point then failed at other codes.

   Attempt 2, kept: the cascode gate filter as above, and the replica output itself carries
   10 pF in place of 1 pF. The operating point at ss_cold is then the one of the first cut
   (VINR 17 mV above IN). From .noise in a diagnostic run the output noise power falls by
   24 % at tt and by 85 % at ff_cold. The enc figures are in the README.

   Still open: gm_d and gm_i now give about half of the output noise. Their mirror loads and
   tails run at gm/ID near 14 against an effective gm_d of 9.3 uS, so the cells' noise is
   about eight times that of an ideal transconductor, and at 1.08 V the loads have no
   headroom for a lower gm/ID. Raising the pole-zero ratio N raises the signal current
   against gm_d's noise, with C2 scaled to keep the swing; this is the next attempt.

Temperature drift of tau
   tau moves by about 2.2 times between -40 C and 85 C, because the gm of a weak-inversion
   pair follows I/(n UT) while the code current is fixed. The trim cannot reach 1.5 us at
   some corners. The fix planned for the corner work is a code current proportional to
   absolute temperature. Open.

Shaper step bench blind to ringing
   A current step into the virtual-ground node ramps the output for microseconds, so the
   amplifier's ringing never rises above the final value. sh_step steps the reference of the
   CR stage by 1 mV instead and reads IPZ, and steps the current into SHOUT for the RC stage.

Shaping-time code
-----------------

Code span short of 1 us
   With 17 fixed units and 16 at code 16, code 31 reached 1.11 us. The fixed part is now 5
   units of 0.196 uA (output devices 1.57 times the reference's width), so code 16 keeps its
   current and code 31 reaches 0.994 us. Code 0 now peaks at 8.5 us, so the trim-range bench
   holds TP high for 30 us and follows that pulse to its end.

Hold, output buffer and injector
--------------------------------

Enable kick
   The gate charge of the buffer's input pairs moves the isolated held node when EN rises
   (34 mV with 27 um2 of gate). The pairs are drawn small on purpose, which leaves 2 mV over
   the range, about 0.45 % of a full-scale signal. Open. It is inside the settling bench's
   figure and the gain window.

Output node pulled at power-up
   A pull-up on the output stage's gate with EN low moved the held node by 40 mV at power-up.
   That node is now left floating while EN is low.

Input range at the rails
   One pair alone could not cover VREF plus and minus 0.25 V at 1.08 V. An NMOS pair covers
   the top of the range and a PMOS pair the bottom.

Offset from mirror levels
   The mirrors of the two pairs sat at other drain levels than the output stage's gate, which
   gave a gain error near 0.3 % and an offset. Stacked diodes now put those drains at the
   level of the gate, which holds the systematic offset under 1.5 mV over the range.

Compensation ringing
   0.29 pF with 1 kohm rang into 1 pF. 0.73 pF with 2.1 kohm at 320 uA settles with 2.4 %
   overshoot (buf_step).

Read switch
   At L = 0.13 um the read switch's threshold was too high for 500 ohm at 1.08 V and -40 C. At
   L = 0.3 um it is 330 ohm there in mid range.

Injector feedthrough
   The TP edge coupled into IN through the gates of the steering pair. Half-size dummies
   driven in opposition cancel that charge.

Figures echoed by meas
   Each meas line in a deck prints a "name = value" line, which the sign-off reads as a
   figure. The decks now write their waveforms, and benches/post.py measures them.

Planned gain term against the MIM corner
----------------------------------------

With the cancellation the held gain is 40 Q/C2 times gm_i/gm_f, so Cf drops out and C2
alone carries the MIM corner of about 10 %. C2 will be split into a MIM part and a
strong-inversion sg13_lv gate capacitor at the virtual-ground node, whose swing is small.
The gate capacitor moves only with the oxide thickness (about 4 %), so the sum moves less
than the MIM corner. The same split on C_i keeps tau_d equal to tau_i. This is not built
yet; the row gain stays pending at the corners until it is.

==========
Second cut
==========

The second cut raises the pole-zero ratio N from 40 to 80 with C2 of 28 pF, builds the CR-stage
amplifier and the CSA output as class-AB stages, makes gm_d, gm_i and gm_f whole numbers of one
unit transconductor (2, 5 and 1 units), builds C_i as a composite of MIM and gate capacitance, and
adds an integrating baseline holder. Figures below are from the schematic, in runs of
``signoff sim signoff/warden-strip.toml BENCH --corner CORNER`` on the netlist of that time, unless
the text names the sign-off run of the README's results.

Noise budget
------------

ENC shares of each group at tt and at the worst corner (ff_hot), as the enc bench prints them in
the sign-off run of the README's results (schematic, commit a699ec2), against the budget of the
worst corner. The shares add in quadrature to the total.

.. list-table::
   :header-rows: 1

   * - Group
     - tt (e)
     - ff_hot (e)
     - Budget (e)
   * - leakage and reset
     - 173.9
     - 184.4
     - 190
   * - input device
     - 158.9
     - 201.9
     - 100
   * - CSA bias, VINR replica and CR-stage amplifier
     - 94.9
     - 110.5
     - 100
   * - gm_d
     - 178.6
     - 224.6
     - 250
   * - gm_i and gm_f
     - 161.2
     - 202.1
     - 120
   * - baseline holder and the rest
     - 78.5
     - 104.6
     - 60
   * - total
     - 359.1
     - 435.7
     - 370

Pole-zero ratio of 80
   With N of 80, C2 of 28 pF and gm_d doubled, and the first cut's cells otherwise unchanged, enc
   at tt fell from 501.6 e to 465.3 e. The enc bench now prints the ENC share of each group from
   ngspice's integrated noise contributions, and fails where the shares do not add up to the
   total within 2 %.

Device totals counted twice
   The first version of that sum read twice the total. ngspice lists a device's total (its name,
   or its name with a trailing space for a subcircuit device) beside the parts that make it up.
   wstrip.noise now leaves out a name that begins another name and an underscore.

Holder noise in the shaping band
   The integrator of the first baseline holder put about 90 e at tt into IPZ (its second stage
   xm3 56 e, its bias xmnb and xmpb 44 e and 37 e), through the degenerated return device. Three
   PMOS gate capacitors on the holder's output node filter it, and the holder left the list of
   large contributors (enc at tt 432.6 e to 424.8 e in a diagnostic run of the same circuit).

Unit cell loads and tails
   With the unit cell of the first cut's gm_f, the loads and split tails carry their whole
   current noise against a degenerated gm. At tt each of gm_d's two units has its mirror loads at
   about 95 e each and its tails at about 65 e each, and each unit of gm_i and gm_f has its loads
   at about 48 e each.

CSA
---

Class-AB output stage
   At N of 80 the CSA output drives 16 pF of Cz and the copies' capacitance, and the copies carry
   about 70 uA for a few hundred ns after a large positive charge. The output stage's sink now
   follows the PMOS gate through a coupling capacitor and rests on a diode through 4 us, so its
   quiescent current of about 25 uA is a mirror and both devices drive the step.

Mf against its copies
   Mf and each copy are 6 um by 10 um (60 um2) in weak inversion at 1 nA, for a threshold sigma of
   0.5 mV and a current sigma near 1.5 % of Mf against the mean of its copies. The reset-gate
   replica is one short device near 0.1 uA, because it only sets OUT's level.

Bias and replica noise
   The folding sinks are degenerated units over 40 kohm of rppd, which divides the gate's noise by
   about 3, and their gate sits behind a 6 Mohm and 20 pF low-pass. The filter capacitor is MIM
   because a MOS gate of that size leaks about 100 nA through the resistor. VINR follows the
   replica through a 60 us low-pass.

Input device length
   At 0.42 um or 0.8 um in place of 0.5 um the enc did not improve, because the gate capacitance
   grows faster than the 1/f noise falls. The input device stays at 200 um2, and its share is
   about 164 e at tt (white 104 e, 1/f 127 e).

Transient operating point stalled at ss_cold
   A 1 pF capacitor on the bias reference keeps a transient operating point from stalling on its
   first edge, and the start-up injector now follows the detector node without a latch, because
   its sharp release stalled the transient operating point at ss_cold.

Open-loop gain at the slow corners
   The output branch's cascode is 2 um long for the open-loop gain at ss_hot and ss_cold.

Shaper
------

Gain 9 % low with gm_i at four units
   The output conductance of each unit (3.6 to 5.3 % of its gm) adds to gm_f at SHOUT, which cut
   gm_i/gm_f and set tau_i/tau_d near 0.82, so the held gain read 13.57 mV/MIP at tt. gm_i has a
   fifth unit, and C_i is sized with it.

Composite C_i
   C2 between V1 and IPZ floats near 0.6 to 0.8 V on both plates, and C_i at SHOUT swings across
   VREF +/-0.2 V, so neither can hold a strongly inverted gate capacitor at 1.08 V. C_i is 27 units
   of 2 pF of MIM from SHOUT to node CX in series with sg13_lv_nmos gates from CX to VSS, CX held
   near VDD by 2 Mohm of rhigh, for a gate weight of 0.7. The gain then moves against the MIM
   corner through the peak factor, which falls as tau_i/tau_d rises. A weight of 0.5 moved the RC
   section's gain by only +3.0 % at ss_hot and -3.7 % at ff_cold in a diagnostic copy with an
   ideal front end. Gate leakage first held CX at 0.66 to 0.78 V with 4600 um2 of gate behind
   4 Mohm, and less gate area behind 2 Mohm keeps it at 0.76 to 0.97 V.

Triode degeneration
   Two triode devices in series, with their gate referred to the midpoint, compress as the
   square of the voltage across them over the overdrive, about 10 % at 0.18 V and 0.2 V of
   overdrive, and the overdrive collapses at low codes. gm_f's compression at 215 mV reads 38.7,
   7.3 and 13.1 % at codes 0, 16 and 31 at tt (gm_sweep). rppd of the same ratio compresses only
   0.4 to 0.6 % but moves gm by only 1.43 times over the code (design review R4). Open.

Linearity at ff_cold, located
   In a diagnostic copy with an ideal front end the shaper alone read 2.85 %; with gm_f replaced
   by a linear conductance 0.92 %, with gm_i replaced 2.89 %. gm_f, the only unit whose input
   common mode moves with the signal, sets it. With the class-AB CR-stage amplifier and the new
   CSA in front, transfer at ff_cold reads 0.76 %.

CR-stage amplifier latched
   The first class-AB amplifier settled with IPZ at 1.19 V: with 4 um by 8 um loads (VSG 0.87 V)
   the pair left its input range and lost its gain. Wider loads that carry the whole tail bring
   it back from an IPZ swept to VDD at every corner.

Mirror ratios of narrow devices
   A 12 um by 4 um tail from a 2 um by 4 um diode gave ten times the current, not six, and the
   sink 14.5 uA in place of 5 uA. Narrow devices do not scale by width, so the amplifier's mirrors
   use equal fingers repeated.

CR-stage overshoot
   sh_step read 16.7 % at tt with the first zero resistor. 100 kohm of rppd (0.5 um by 200 um)
   brings every corner under 2.4 %. At 250 um the operating point at tt failed on the node IBCSA.

First baseline holder
   An integrator that drove the return device directly had a gain of only about 40, so the
   baseline sat 4 mV off and moved with the leakage, and its tail gave 48 nA, a loop time constant
   of 32 us against the 214 us or more that the gain needs. A Miller integrator with a 3 nA tail
   and 20 pF replaced it, with a degenerated PMOS return into IPZ and a fixed 120 nA sink so that
   offsets of either sign are held. Its loop time constant, read after a 0.2 nA step of leakage,
   is 930 us at 0.1 nA and 596 us at 10 nA at tt, and stays above 326 us at the other corners
   except ss_cold, where the step did not decay within the run. The clamp of its state while the
   CSA starts is not built.

Step bench operating point
   With the holder in, sh_step's transient operating point in 5 us steps stopped at its first
   time point at ss_cold, and with the final unit cell the one in 2 us steps failed at tt on
   the node IBSH (sign-off run of a699ec2). The deck now tries Newton, gmin and source stepping
   before the transient in 2 us steps, and reads 2.12 to 3.14 % at every corner.

Unit noise and the triode width
   The unit's loads and tails now have four times the area at the same W/L (loads 32 um by
   10 um, tails 15.2 um by 16 um), the pair is 10 um by 4 um, and the triode devices are 4.2 um
   wide, so the pair's gm is about 3.7 times the unit's at tt in place of 6.3 and the noise factor
   falls with it. enc at tt went from 427.9 e to 359.1 e and at ss_hot from 492 e to 400.9 e.
   rppd of 8 to 16 kohm in the loads' sources cut a unit's noise at tt by 9 to 14 %, but at ss_hot
   took 40 to 80 mV of the pair's drain room and raised the compression at 131 mV from 12 % to
   17 to 22 %, so they are not used. The longer loads raised their VSG by about 40 mV at ss_hot,
   which the longer pair wins back. The lower output conductance raised the held gain to
   16.50 mV/MIP at ff_cold, so C2 and C_i are one unit larger each (29 and 28 units).

Linearity at ss_hot
   A DC sweep of one unit at ss_hot and code 28 read its gm 40 % above the centre value at
   -120 mV and 22 % below at +120 mV: at the highest code current the split tail on the low side
   leaves saturation. With the wider triode devices ss_hot trims at code 17, and transfer there
   reads 2.15 % in place of 3.63 %.

Linearity at ff_hot, three attempts
   transfer at ff_hot reads the two signs' slopes 6.6 % apart and a nonlinearity of 3.94 %
   (schematic, signoff sim on a699ec2).

   1. The wider triode devices above, which fixed ss_hot: 5.29 % before, 3.94 % after.
   2. A 20 us low-pass (2 Mohm of rhigh and PMOS gate capacitance) in front of the holder's
      input, on the guess that an event's swing took the integrator's nA pair past its linear
      range: 7.90 %, the slopes 16.5 % apart. Not kept.
   3. A diagnostic copy without the baseline holder (not the product) reads 0.59 % at ff_hot,
      so the holder is the cause. Its mechanism is not found yet. Open.

ENC at the hot corners
   enc reads 359.1 e at tt, 400.9 e at ss_hot and 435.7 e at ff_hot in the sign-off run of the
   README's results. The attempts so far are the pole-zero ratio of 80, the filtered
   CSA bias, VINR and holder, and the unit's area and degeneration ratio, each recorded above.
   The input device alone reads 180 to 207 e at the hot corners against its 100 e line, and its
   length does not help (CSA, Input device length). Open.

Output buffer
-------------

Bottom of the input range at ss_cold
   buf_range (make buf-range) read the buffer 11.1 mV low at VREF - 0.2 V and 22.4 mV low at
   VREF - 0.25 V at ss_cold against its offset, so a -13 MIP event at OUT would bend the line. x
   sits at 0.46 V there, and the cascode under x in the PMOS pair's stacked-diode mirror left
   saturation. A wide-swing cascode mirror with its cascode gate at 32 times the current density
   holds the error within 0.9 mV over VREF +/-0.25 V at ss_cold. At ff_hot the buffer still reads
   3.5 mV low at VREF - 0.2 V and 6.7 mV low at VREF - 0.25 V, as before the change, which is a
   gain error of the loop and belongs to the buffer's corner work.

===========
Corner work
===========

The corner work gives the shaping-time current a temperature term and a nearly geometric code
law, folds the output buffer's input pairs into a cascoded summing stage, and gives every node
of the channel a DC path and the CSA and the baseline holder a power-up sequence. Figures below
are from the schematic, in runs of ``signoff sim signoff/warden-strip.toml BENCH --corner CORNER``
on the netlist of the commit named, unless the text names the sign-off run of the README's
results.

Shaping-time code
-----------------

Unit current
   At a fixed current tau moved about 2.4 times between -40 and 85 C, because the unit pair's
   gm follows I/T and the triode degeneration follows the mobility and Ib Rb, with Rb of rhigh,
   whose resistance falls with temperature. The unit current now comes from a weak-inversion
   PTAT generator (1:8 pair over an rhigh resistor), so Ib Rb follows absolute temperature at
   every rhigh corner and the pair's gm moves far less than at a fixed current, but not so
   little that one code holds the peaking time over supply and temperature (README, Trim). A
   sink taken from IBSH holds a start node low while the generator carries no current and turns
   a start device on, and the generator's own copy turns it off once it runs. The trimmed codes
   at commit 8eea866 were 14 at tt, 26 at ss_hot, 20 at ss_cold, 4 at ff_cold and 9 at ff_hot
   (tpeak). Most of the remaining spread is rhigh's process corner in the unit current, which the
   trim takes up.

Code law
   With 5 fixed units and a binary code, one step was about 10 % at the cold corners' codes 4
   and 5. The three low bits now add units on a fixed part of 25, TC3 multiplies the sum by
   13/10 and TC4 by 23/14, so the code current is nearly geometric. At tt the current steps are
   1.7 to 3.8 % and code 31 carries 2.6 times the current of code 0. The trim predicts the code
   from log tpeak as a straight line in the code. At the crossing of ff MOS with wcs passives at
   -40 C and 1.32 V, code 16 came out 0.2 % slower than code 15, because the TC4 ratio is about
   1 % low there. That crossing is outside the ones that make crossings runs and is still open.

Mirror drains in weak inversion
   The first DAC of this law had 2 um units, plain switches and weak-inversion stage mirrors. Its
   steps came out 15 % short, and at ss_cold the current moved 29 % between 1.08 and 1.32 V,
   because the mirror drains followed VDD while their diodes did not. Units of 8 um length, fixed
   parts behind switches that are held on, NMOS switches driven to a cascode level VC and stage
   mirrors in moderate inversion bring the supply term to 6 %, most of it from the generator.

Operating point after a code change
   With the new DAC, tpeak failed at tt at code 14 right after code 24, and every
   operating-point way failed on node IBSH. MIM capacitors on VC and on the start node fixed it.

Noise of the unit current
   enc at tt rose from 359.1 e to 366.0 e with the PTAT generator, and its group of other
   sources from 78.5 e to 106.4 e (signoff run of the working tree of commit 54e5830, the merged
   corner work). Per-device .noise at code 14 puts about 70 e in quadrature on the generator and
   the DAC's mirrors (xmg1 35.8 e, xmpg1 and xmpg2 33 e each, the rhigh 23 e), whose current
   noise reaches the output through the cells' tails. A 6 Mohm and 10 pF low-pass on the DAC's
   output gate line brought enc at tt to 358.9 e, but the first operating point at ss_cold then
   failed at code 8, and with 2 Mohm at codes 19 to 21. The filter is left out and the noise
   stays in the enc row's pending figures.

Output buffer
-------------

Slow tail at the top of the range
   settle read 0.79 mV at ss_hot. With the PMOS pair cut off at the top of the range its mirror
   diode carried 0.5 uA, the slot's kick moved it by 60 mV, and it recovered in about 11 ns.
   Matched bleeds of 2 to 4 uA into both mirror diodes brought settle to 0.29 to 0.34 mV, but
   they came from different references and their mismatch raised the error at VREF - 0.2 V at
   ss_cold to 1.4 to 2.8 mV. Both input pairs now fold into a cascoded summing stage whose top
   current keeps the mirror alive at every input level.

Slow sink bias line
   The output sink's 200 units hung on the 2 uA IBBUF diode, and the line took about 27 ns to
   recover from the slot's kick. The sink now has its own 46 uA diode (settle at ss_hot then
   read 0.08 mV).

Bottom of the range at ff_hot
   x sits at 0.9 V at ff_hot, where the PMOS pair's device at x left saturation, and at 0.46 V
   at ss_hot, where the NMOS pair was at its edge at the top of the range. The output device's
   source-gate voltage moves against VDD/2, so no single level of x serves both. The folded
   stage takes both pairs' drains off x. buf_range at commit e27bbc4 reads 0.73 mV at worst over
   VREF +/-0.25 V at ff_hot (was 6.7 mV) and 0.18 mV at ss_cold.

Compensation
   Above about 1.6 kohm the zero resistor puts its zero below the crossover, and the doublet
   worsens both overshoot and settling (11.9 % at ff_cold and 1.14 mV at ss_cold with a 6 um
   rppd). Larger tails for slew left the settling at ss_cold unchanged (0.385 against
   0.389 mV), because there the PMOS pair alone carries the loop at the bottom of the range, and
   they pushed the fold mirror into triode. The compensation is 1.3 kohm and 0.94 pF. buf_step at
   commit e27bbc4 reads 0.63 to 0.93 % and settle 0.018 to 0.262 mV over the five corners. A
   23 um capacitor gave 4.0 % at ff_cold, so the margin beyond the bcs corner is about 8 % of
   capacitance.

Idle buffers on one bus
   At ss, 1.32 V and -40 C (a crossing) ngspice found no operating point for settle, where two
   idle buffers share each bus, because x floated with EN low in both. A small PMOS now pulls x
   to VDD while EN is low. With the pairs' drains at x such a pull-up had moved the held node by
   40 mV at power-up, and the folding cascodes now stand between them (function read 15.11
   mV/MIP at tt with it and 15.10 without it, commit 4c79532).

Enable kick
   The first cut's EN kick on the held node was +0.08 mV at +5 MIPs and -2.9 mV at -5 MIPs in a
   diagnostic copy of the function bench, which raised its read gain by about 2 %. The folded
   buffer's kick is +0.73 and +0.66 mV, so the read gain is about 1.5 % lower at every corner and
   nearer the held gain.

Operating points and start-up
-----------------------------

No DC operating point
   ngspice's own operating point failed from a cold start, because Mf, the only DC path into IN,
   carries 1 nA in weak inversion and its current collapses away from the solution (a diagnostic
   copy with Mf replaced by 100 Mohm converged). A diode-connected PMOS of 0.15/20 um from the
   CSA output to IN now conducts only when OUT is a threshold above IN, beyond the signal's
   swing, and leaks 0.5 pA at ff_hot. A first NMOS version leaked 53 pA at ff_hot, 5 % of the
   leakage. Every deck and command bench then found its operating point by ngspice's gmin
   stepping at every corner (commit b99546d), and the transient ways of the session are kept only
   as a fallback that a bench reports on stderr.

IN above the supply at ss_cold
   After the supply ramp at ss_cold, IN went to 2.5 V, because the reset gate charged its 30 pF
   slowly and the leakage had nowhere to go, and VINR followed over about 400 us. A power-on timer
   of about 100 us, charged from the CSA's bias, now shorts the sink-gate, VINR and cascode-gate
   filters and doubles the reset-gate current while it runs. IN now peaks at 0.63 V and VINR
   reaches 0.611 V by 50 us. With the VINR and cascode filters alone bypassed, the sink-gate node
   took about 1 ms.

Holder wind-up
   The holder's PMOS filter capacitors pull H toward VDD at power-up, and the integrator slews
   back at 0.15 mV/us, so the baseline was 45 mV off at 200 us at tt. A 40-times boost rang, a
   degenerated boost pair overshot, a boost mirrored from NF was slower, a timer on NH spread from
   225 to 800 us over the corners, and a stacked timer released early at ff. The holder now has a
   second tail about 13 times the first while its own power-on timer (about 6 pF charged by a few
   nA) runs, which acquires the baseline fast, and releases at 290 us (ff_cold) to 690 us
   (ss_hot). The state is acquired quickly rather than clamped. In normal mode the second tail's
   source is lifted to VDD and it leaks 1e-16 A, so the loop time constant of 214 us or more
   stays. A 4 pF timer released at 195 us at ff_cold, during the fast loop's slew, and function
   failed there as still drifting. A source or gate switch on the second tail leaked 1.1 to 5 nA
   at ff_hot into the 3 nA tail.

Start-up figure
   startup is now the later of two times, when the CSA output drifts by less than 0.1 mV/us and
   when SHOUT drifts by less than 0.01 mV/us over 20 us. The ramp runs start from a discharged
   channel, because at 0 V supply the stepping failed at ss_cold and ff_cold. The holder's timer
   spreads 2.4 times over process, because a 40 um device mirrors a 4 um diode, and no POR timer
   has a discharge path, so only a power-up from 0 V is covered.

sh_step's operating point
   sh_step's stimulus source loads SHOUT through 10 Mohm toward 0 V with 54 nA, and from a cold
   start gmin stepping failed at ss_cold. A nodeset of SHOUT at VDD/2 lets it converge at every
   corner.

Nodes that still need a transient start
   None, in the benches that were run at every corner (function, csa_step, sh_step) and at tt
   (enc, transfer, power and the mismatch samples of baseline and transfer). The function
   bench's ramp takes no operating point at all.

Peaking time against the test charge
------------------------------------

The trim measures the peaking time with a test charge of 5 MIPs (TPC 10). At TPC 26 (13 MIPs)
the peaking time at commit 8eea866 was 1.78 us against 1.51 us at ss_cold, and 1.313 us on the
falling edge at ss_hot, so tpeak_amplitude read 3.3 % at tt to 18.9 % at ss_cold against the
row's 1 %. The old DAC gave the same 18.9 % at ss_cold, so the DAC is not the cause. In a
diagnostic run at ss_cold (code 20, merged tree of commit 296d3ee) the CSA output peaked at 9.8
mV a code step at TPC 2 and 0.18 us, but at 7.5 mV a code step and 0.25 us at TPC 26, and IPZ, the
CR stage's virtual ground, moved by 16.8 mV at 0.2 us at TPC 26 against 4.1 mV at TPC 2. In a
diagnostic copy with the CR-stage amplifier's tail current doubled, tpeak_amplitude at ss_cold
still read 18.84 % (peaking times 1.473, 1.500 and 1.773 us at TPC 2, 10 and 26, rising edge), so
that amplifier's current is not the limit. A diagnostic copy with larger folding currents in the
CSA lost its operating balance and gave no figure.

Where the peak moves
   Waveforms of the netlist of commit 82c7015 at ss_cold, code 20, divided by the test charge
   code, show that the tracking pole-zero cancellation holds: from 0.6 us on, V1 (the CR stage's
   output) has the same shape at TPC 2, 10 and 26 within 1 to 2 %, although the CSA output decays
   several times faster at TPC 26 (R1's reset). Two things differ. V1 rises later at TPC 26 (peak
   at 0.33 us against 0.18 us), because the CSA's output and the CR stage slew into Cz and C2. And
   the RC stage is slower at 13 MIPs: V1 reaches 158 mV and SHOUT 241 mV, beyond the 130 mV over
   which the unit cell was made linear (R4), and a unit steers its whole tail current at an input
   near I_tail / gm. gm_f, whose input is SHOUT itself, and gm_i, whose input is V1, lose gm near
   the peak, tau_RC grows and the flat top of the CR-RC peak moves late.
   At ss_hot the falling edge peaks early (1.313 us against 1.461 us): SHOUT goes down to 0.33 V
   at 1.08 V, where the cells of the RC stage run out of drain room; in a diagnostic run with VREF
   60 mV higher the row at ss_hot read 9.05 % instead of 12.77 %. Drain room is not the whole
   cause: at the crossing with ff MOS and wcs passives, 1.32 V and 85 C, the falling edge also
   peaks early (1.274 against 1.493 us), and the hot case is not analysed further. The unit's range at a fixed gm
   grows only with its tail current, and the cell's white noise power grows with the same current,
   so a range that keeps gm_f within about 2 % at 240 mV (three times the present one) costs the
   noise that the enc row already lacks at ss_hot and ff_hot.

Attempt 1, gm_f fed with half of SHOUT
   Two units in series between SHOUT and VREF, each with its output on its own inverting input,
   hold a node at the midpoint, and gm_f is two units driven from that node, so each of the four
   cells sees half of SHOUT and gm_f still tracks the code. On the netlist of 82c7015 at the
   trimmed codes: tpeak_amplitude 18.86 to 8.21 % at ss_cold, 3.25 to 1.64 % at tt and 7.60 to 3.76
   % at ff_cold, but 12.77 to 14.19 % at ss_hot and 5.00 to 6.18 % at ff_hot, where the early
   falling edge had been partly offset by gm_f's compression. ENC rose from 365.4 to 377.4 e at tt
   and from 409.4 to 422.9 e at ss_hot (a diagnostic .noise run with the enc bench's circuit and
   code, which reads 365.4 e for the unchanged netlist at tt), the operating point at ss_hot needed a
   transient start, and with an ideal divider instead of the two cells ss_cold read 9.5 %. Not
   kept: it worsens the worst corner's ENC and the hot corners' row.

Attempt 2, V1 halved
   C2, gm_d and gm_i doubled (58 pF, 4 and 10 units), so V1 halves while tau and the held gain
   stay. tpeak_amplitude at ss_cold went from 18.86 to 14.5 % (peaks 1.420, 1.424 and 1.630 us),
   and at tt from 3.25 to 1.92 %, but ENC at tt rose from 365.4 to 448.4 e, because gm_d's noise
   current doubles in power against the same signal current. Together with attempt 1 ngspice
   found no operating point at ss_cold. Not kept.

Attempt 3, drain room of the RC stage
   The unit's pair at l = 8 um instead of 4 um, so its larger Vgs lowers the source nodes and gives
   gm_i's output device room at SHOUT's low end. At the unchanged codes the row read 14.18 % at
   ss_hot (falling edge still 1.378 against 1.520 us), 16.14 % at ss_cold and 2.79 % at tt, and the
   peaking times moved to about 1.6 us. Not kept.

The row stays in signoff/pending with the figures of the README's results, 3.25 % at tt to 18.86
% at ss_cold, as out of reach at the present noise budget after the three attempts above. All
figures in this section are from the schematic, in diagnostic copies of the blocks run through
the tpeak bench's own test-charge routine at one corner each.

Crossings
---------

make crossings ran each block's shortest bench and the held gain once at four corners that the
locked ones leave out (doc/crossings.rst, working tree of commit 6c9d2b4). ss at 1.32 V and -40 C
and ff at 1.08 V and 85 C keep their locked corners' passives, and ss with bcs passives and ff
with wcs passives take the temperature and supply of the locked corner that already puts the gain
at the window's nearer end. The stability rows, settling and the trimmed peaking time (codes 8 to
18, 1.474 to 1.503 us) hold at all four. The held gain reads 16.70 mV/MIP with ss MOS and bcs
passives and 13.45 mV/MIP with ff MOS and wcs passives, because there the oxide and the MIM move
the same way, so the gate part of C_i no longer moves against C2's MIM. Linearity
reads 5.92 % at ff, 1.08 V and 85 C, with the slopes of the two signs 10.8 % apart, and 3.25 %
with ff MOS and wcs passives. tpeak_amplitude misses at all four, as at the locked corners. These
misses are listed in signoff/pending, and no fix is made yet.


======
Layout
======

Every block of the channel but the injector is drawn by a gdstk script in layout/, which places
device cells exported one at a time from the kit's PCells through KLayout (layout/pcell.py,
layout/kit.py) and draws the wires. The hold, the output buffer and the shaping-time DAC share
one row floorplan (layout/rows.py). Magic's extraction (``signoff extract``) is reduced by
layout/reduce.py before the channel's long transients: couplings under 0.5 fF become loads to
ground on both of their nets, and the capacitance of each resistor body, which Magic leaves as an
unconnected piece tied to 0 by 1e15 ohm, is shared between the resistor's two ends. Every
capacitance of the extraction is kept. Fingers that Magic writes as identical parallel
transistors (same nets in the same order, same width, length and junctions) become one instance
with a multiplier; every other finger stays as Magic writes it. Unless another run is named, figures in this section are
from ``signoff sim signoff/csa.toml csa_step`` or ``signoff sim signoff/shaper.toml sh_step`` on
the reduced extraction of the working tree of the day.

Drawing
-------

PCell export in parallel
   In a clean clone, make layout failed with FileNotFoundError for via_stack_code_pre.py,
   because the kit's PCell library writes its preprocessed modules under one fixed name in the
   temporary folder and removes them, and three KLayout runs started together. Each export now
   runs with a temporary folder of its own (TMPDIR), and a fresh build gives reduced netlists
   identical to the cached one.

Off-grid shapes
   The first drawings of the CSA and the shaper failed the 5 nm grid rule on every layer, because
   rows followed the devices' heights and kit.resistor rounded each folded segment to 1 nm.
   Rows, channels and terminals are now snapped, and a folded resistor's segment is rounded to
   5 nm, which keeps its total length within 0.02 %.

NBL.a at the NWell ties
   An ntap1 of w = 1 um and l = 0.78 um draws nBuLay narrower than 1 um, and an NWell wider than
   3 um grows nBuLay 1 um inside its edge, which left slivers beside the tap's own. The ties are
   1 um by 1 um, and PMOS rows keep 1.3 um of NWell around their devices.

Latch-up spacing
   With taps at the row ends only, active area lay more than 20 um from a tie (LU.a, LU.b) in
   the long rows of 8 um devices and beside the 32 um tall loads of the gm units. Every row of
   the CSA now sits on a full-length ptap1 or ntap1 strip, and tall PMOS devices have
   full-height ntap1 strips beside them.

   LU.b holds for each part of N+ Activ, not only for the end of a device nearest a tie. Parts
   lay beyond 20 um at the tops of the CSA's 20 um and 30 um tall nmos, and in the shaper in
   the gm tails, the bias diode, the CX gate devices and the holder's 40 um and 32 um long
   sinks, whose small ptap1 sat at one corner. The CSA's two tall nmos now have a full-height
   ptap1 column beside them, the shaper's ptap1 are as tall as the devices they flank, and the
   two long sinks have a ptap1 under their source bar.

Narrow fingers
   For devices of 0.15 to 0.22 um width, kit.Mos laid the gate strap within 0.15 um of the
   drain's via pad (M1.b) and left the drain's Metal1 under its minimum area (M1.d). The block
   scripts contact such gates on a poly head above the diffusion and take the drain out at the
   side.

Metal3 notch
   A 0.2 um riser between two via pads less than a pitch apart left a 0.11 um notch in the hold
   (M3.b). Short risers are drawn at the full pad width.

The read bus across the output buffer
   On the first drawn output buffer, settle read 0.337 mV at tt, 0.434 mV at ss_hot and
   0.489 mV at ss_cold (signoff sim, reduced extraction), against 0.4 mV. OUT's tracks ran the
   length of two rows over x, out_int and vcn (7.8 fF to x, 5.8 fF to vcn), so the start-up of
   the other buffer on the bus, enabled 100 ns before its slot, coupled onto the bus near the
   30 ns read. The read line's trunk also lay beside pb's (6.8 fF), and each RD edge kicked pb,
   whose small diode recovers slowly. The read switches now start their rows, OUT is the outer
   trunk behind VSS, and VDD and swo lie between the switching lines and the bias lines. settle
   reads 0.124 mV at tt, 0.157 mV at ss_hot and 0.253 mV at ss_cold.

IN against OUT in the CSA
   The first extraction put 18.5 fF between IN and OUT, about 9 % of Cf, because xmdc's OUT
   track ran beside the IN track along the input row and the IN wire passed close to the Mf
   array's risers. With the track order changed, the IN wire moved and 7.6 um gaps in the Cf
   array, it is 7.5 fF, of which about 3.5 fF is Cf's own plate fringe that every Cz unit also
   has.

MIM units and the operating point
   A MIM over 75 um a side exceeds the PCell's maximum area, so the CSA's sink-gate, VINR and
   cascode-gate filter capacitors and the holder's capacitor are drawn as four equal units. With
   the holder's capacitor in four units, ngspice's gmin and source stepping failed at codes 20
   and 24 at tt and the channel benches fell back to a transient. The session now runs the plain
   Newton first, which converged at all 32 codes at tt.

Loop nodes of the CSA
   On the first drawn CSA, csa_stability read 5.58 % at tt, 5.04 % at ff_cold and 5.16 % at
   ff_hot (signoff run signoff/csa.toml), against 3.68 % on the schematic with its estimated
   wire loads. xcab, xcc, xrz and xrab sat about 550 um from the output branch, so x, xn and z
   carried 204, 180 and 94 fF against estimates of a few fF. With that network beside xmon,
   xmnc2 and xmpc2 they carry 67, 58 and 19 fF, and tt reads 5.05 % with every loop node at its
   estimate. The rest comes from OUT's 387 fF to ground, mostly the bottom plates of Cz and Cf,
   which the layout cannot remove. xrz is 20 um in place of 15 um, which moves the compensation
   zero without touching the gain-bandwidth. The row then reads 4.03 % at tt, 1.06 % at ss_hot,
   2.83 % at ss_cold, 3.26 % at ff_cold and 3.96 % at ff_hot (.ci/run on a clean clone of
   commit eb32754).

Operating points on the extracted blocks
   With the extracted shaper, gmin and source stepping failed at ss_cold in sh_step, and
   ngspice's own short transient left the CSA output at the rail and VINR at 0.16 V, so the
   step measured a start-up (7.49 %) and not an overshoot. A 3 ms transient, three times the
   start-up limit, reaches the operating point (the CSA output at 0.46 V, VINR at 0.61 V, SHOUT
   at VREF). sh_step and csa_step now take that transient where Newton and stepping both fail.
   A transient alone, without the stepping, failed at ff_cold, where stepping converges. The
   channel's session keeps its 10 ms transient ways, and each bench's log records the analyses
   that needed one. At ss_cold every analysis of the command benches needs one, which makes
   them the longest runs of the sign-off, so a 3 ms transient is tried before the 10 ms ones
   (about 3 minutes against 7 for one operating point). A way that ramped the supplies over
   1 ms in 1 us steps left the trim's test pulse without a peak in its 7.5 us window at ss_cold
   (clean-clone run of commit eb32754), and it was removed again.

ENC groups on the extracted shaper
   The enc bench's groups are found by instance names on the schematic. On the extraction the
   devices are numbered, so they are found by the nets they join. The first rule took a gm unit
   by its own net names, but LVS leaves the nets inside the eight identical units unnamed
   (net_...), so the clean-clone run of commit eb32754 printed 0 e for gm_d and put the units in
   the rest. Each unit is now the piece that its own nets join, told apart by the shaper nets it
   reaches, and the enc bench at tt gives 182.5 e for gm_d and 163.6 e for gm_i and gm_f (signoff
   sim, commit 3daafac).

Fingers joined, and taken apart again
   Magic writes every finger as a transistor of its own, so the five blocks hold 1266
   transistors against about 500 in the schematics, and the function bench at tt took 9.7
   minutes against 2.8 on the schematic. Joining the fingers of each device into one
   multi-finger device with their summed width and junctions took it to 2.4 minutes, but moved
   the figures: csa_step at tt from 3.98 to 4.62 %, settle at tt from 0.34 to 0.91 mV (signoff
   sim, reduced extraction with and without the join), and at ff_cold the channel's Newton and
   stepping failed with the joined CSA and converged with its fingers apart. The kit's model of
   a multi-finger device with given junctions therefore differs from its fingers taken apart,
   and the cause was not looked into. The reduction then kept Magic's fingers, and CI took the
   longer runs: 75 minutes for the clean-clone run of commit eb32754.

Fingers as multipliers
   The kit's transistor passes its m to the PSP model's multiplier, which scales currents,
   charges and noise, and it divides the threshold and mobility mismatch by the square root of
   m times the area, the spread of the mean of m fingers. A finger is therefore merged only into
   copies that are the same in every net and parameter, with m = their count: the 1039
   transistors of the five extractions become 396 instances, and the ends of each row and every
   finger drawn the other way round stay apart. One instance with m=2 gave the same drain
   current as two instances to six digits (ngspice op, tt). On the reduced extraction at tt the
   figures did not move: csa_step 4.0289 % against 4.03 %, settle 0.1242 mV against 0.124 mV and
   function 14.5453 mV/MIP against 14.55 mV/MIP (signoff sim with and without the merge), and
   the function bench took 4.2 minutes against 9.7. The mismatch samples draw anew, since a
   merged instance takes one draw where its fingers took one each: in the clean-clone run of
   commit 355cbc0 the ten transfer samples read 14.31 to 14.89 mV/MIP and 0.17 to 1.54 %, and
   the baseline sigma 4.58 mV, against 14.39 to 14.72 mV/MIP, 0.31 to 1.15 % and 4.37 mV with
   the fingers apart (commit eb32754). With the substrate ties of LU.b (Latch-up spacing), the
   clean-clone run of commit eb51f83 read 14.31 to 14.68 mV/MIP, 0.14 to 1.12 % and 4.58 mV;
   why those draws moved with the layout was not looked into.

The transient operating point of csa_step at ff_cold
   On the extraction with the substrate ties of LU.b, csa_step gave no value at ff_cold in the
   clean-clone run of commit c26dacc: Newton and stepping failed, and the 3 ms transient that
   stands in for them, in steps of 1 us, stopped on a time step too small. The CSA with ties
   beside the shaper without them converged in the same steps, and so did the reverse (copies
   of the run's deck). With steps of 10 us the transient converges, and csa_step reads 4.03 %
   at tt, 1.07 % at ss_hot, 2.87 % at ss_cold, 3.25 % at ff_cold and 3.97 % at ff_hot
   (clean-clone run of commit eb51f83, reduced extraction).

Operating points at ss_cold with itl1
   Newton, gmin and source stepping failed at ss_cold on the extracted blocks, and each operating
   point of the command benches took the session's 3 ms transient, about 2 minutes. The transfer
   bench, with five trim codes and nine charges each needing one, had not ended after signoff's
   30 minutes in the clean-clone run of commit 3821b3f, so gain and linearity had no ss_cold
   figure. ngspice's dynamic gmin stepping gives each step at most itl1 Newton iterations, 100 by
   default. With itl1=1000 (an option of the simulator only, in every configuration and in the
   session) and the merged fingers, the channel's operating point at ss_cold converges by gmin
   stepping at codes 16, 21 and 24 in 11 to 16 s, to the state that the 3 ms transient reached
   (the CSA output at 0.4607 V, VINR at 0.6114 V). With the fingers apart it still failed at
   code 21, and at code 8 it fails with itl1 of 1000 or 5000, gmin of 1e-14 or abstol of 1e-13:
   there the short transient leaves the CSA output at 1.074 V and VINR at 0.18 V, and the 3 ms
   way stands in. The transfer bench at ss_cold now takes 6 minutes, two of its trim analyses
   through the 3 ms way, and reads 14.67 mV/MIP and 1.35 % at code 21 (signoff sim, reduced
   extraction with merged fingers). sh_step at ss_cold reads 1.73 % with no transient operating
   point.

Operating points at ff_cold with merged fingers
   With the fingers merged, Newton and stepping fail at ff_cold, where they converged with the
   fingers apart (codes 8 and 24 in a diagnostic script, fingers apart: 0.8436 V at the CSA
   output and 0.9432 V at VINR; merged: a fallback that leaves the CSA output at 1.137 V). itl1 of
   300 or 1000, gmin of 1e-13 and rshunt of 1e13 ohm did not change that at code 8. The 3 ms
   transient reaches the same state as Newton with the fingers apart (0.8436 V, 0.9432 V). In the
   clean-clone run of commit 5e02592 every analysis at ff_cold therefore took the 3 ms way after a
   failed Newton, and the transfer bench at ff_cold took 15 minutes, the longest run of the
   sign-off. Nodesets from the first transient operating point, given to every later deck of the
   bench, did not let Newton converge at the next code (signoff sim of transfer at ff_cold), and
   were dropped. Since a failed Newton with its stepping took 30 to 40 s and the 3 ms way about
   20 s, the session now tries Newton and stepping last once they have failed at two analyses in
   a row. The transfer bench at ff_cold then took 8.2 minutes alone with the same figures
   (15.5515 mV/MIP, 0.6463 %; signoff sim) and 7.5 minutes in the clean-clone run of commit
   355cbc0. Why Newton fails on one form of the same circuit and not on the other was not found;
   both forms fail at one corner each.
