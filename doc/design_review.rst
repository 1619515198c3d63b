.. ---------------------------------------------------------------------------
..  design_review.rst   findings against the plan and what covers them
.. ---------------------------------------------------------------------------

Design review
=============

The plan was reviewed twice before and during the first cut. Each finding
below is a case worked through the plan that broke it, with the fix now in
the design and the test or sign-off run that covers it. Findings R1 to R7
came from the first review, C1 to C3 from the second.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Start-up ratio and amplitude both scale with tail current times Rp,
       and Rp moves 1.5 to 2 times across corners, so no fixed current meets
       both a ratio of 2.5 at slow_hot and 1.0 V at fast_cold.
     - blocks two rows
     - Amplitude loop (vt_aac) from the detector to the tail. The full tail
       current of 5 mA sets the start-up ratio, the loop holds the amplitude
       near 0.7 V.
     - gm bench at full current (startup_margin), amplitude bench at all 32
       codes, aac bench, every corner
   * - R2
     - At slow_cold and 1.08 V the stack of NMOS, PMOS and tail does not fit
       with 0.13 um pair devices, so the tail falls into triode.
     - blocks amplitude_min
     - NMOS pair at L 0.3 um for its halo-lowered threshold, PMOS pair at
       L 0.13 um and 300 um wide, PMOS wells on TAIL, a 400 um tail.
     - gm bench prints the tail's Vds at every corner; amplitude and
       startup rows at slow_cold
   * - R3
     - The model's block runs leave out the pair, buffer, detector and
       wiring capacitance and the large-signal shift, so code 31 runs 10%
       high.
     - blocks model_agreement
     - Describing-function run of the core at each code's frequency.
     - not built yet; the model comes with its own change
   * - R4
     - Detector followers on the tank's common mode, which falls with
       amplitude, give 25% spread of (DET - DET0) / A across codes. NBIAS
       had no driver.
     - risks detector_linearity
     - Follower gates AC-coupled to VB from vt_bias, a replica follower on
       VB for the zero-amplitude level, which is also the loop's reference.
     - detector bench at every corner
   * - R5
     - One count is 10 MHz against 15 MHz to 19 MHz a code, so about 12%
       of window phases end the search two codes from the best.
     - risks calibration
     - A sixth window counts code+1, and the nearer count wins.
     - logic bench case at 2431.2 MHz and 2448.4 MHz over window phase;
       the calibration row comes with the model
   * - R6
     - Budgets were per point and never counted; the whole run came to 210
       CPU-minutes.
     - breaks CI on 2 cores
     - Points counted, amplitude points started near their final state.
     - make check prints the CPU time of the whole sign-off run against
       the 93 minute budget. The last two whole runs took 133 and 139 CPU-minutes, so
       the budget is not met and stands in the pending list.
   * - R7
     - trnoise differs from run to run, so t90 moves between runs.
     - flaky row
     - Seeded trrandom kick, sized from the noise of the pair and coil.
     - tests/test_kick.py runs the start-up bench's own kick twice with one
       seed and once with another
   * - C1
     - In test mode DET drives the tester's 10 pF through a transmission
       gate, which moves the detector pole from about 80 MHz toward 7 MHz
       and can make the loop ring. No bench raised ATEST_EN.
     - risks aac_stability
     - A test copy of the followers, their hold capacitor and the replica
       drives the tester, so DET and REP carry no test load. A first fix
       with 20 kohm in series still let the tester's charging current
       move the loop (design failure note "Test outputs loading the
       amplitude loop").
     - aac bench steps IREF with ATEST_EN low and then high, with the
       tester's loads, and reports the worse overshoot
   * - C2
     - t90 taken at the first crossing of 90% passes while the loop
       overshoots, quenches or cycles after it.
     - risks startup_time
     - t90 is the last time the envelope enters the band within 10% of
       its settled value, and the bench fails if the envelope has not
       settled by the end of the run. The tail now starts from zero under
       the loop's control, so the amplitude approaches the band from below.
     - startup bench; tests/test_envelope.py has a quench case
   * - C3
     - Overshoot taken against the settled envelope cannot exceed 20% for
       a stable second-order loop, whatever its damping.
     - row could not fail
     - Overshoot is (peak - final) / (final - initial) of the envelope, the
       worse of a step up and a step down, and the bench fails if the
       envelope does not settle.
     - aac bench; tests/test_envelope.py checks known second-order
       responses
