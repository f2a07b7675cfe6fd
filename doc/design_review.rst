Design review
=============

Before design work the plan was checked against the specification and the locked limits alone, by working concrete cases through it by reading and arithmetic, with nothing simulated. A second reading of the plan and the specification added cases S1 to S4. The table keeps each fault that held, its fix, and the test or run that covers it. A row whose covering test is not built yet says so, and its key in ``signoff/pending`` keeps it open.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - At 1.14 V and 320 MHz/V the 0.40 to 0.60·vdd window held 7.3 % of frequency, less than an 8 % band step, and eight 8 % steps spanned 1.71:1 against about 1.79:1 needed for N = 20 at ss and N = 16 at ff. The search ended in error on a reachable target.
     - blocks lock
     - Window 0.38 to 0.62·vdd from the ``wincomp`` ladder, 9 % geometric band steps in ``band_dac``, gain held as K/f, ring spread at a fixed code within ±18 %.
     - ``osc`` (window coverage and K/f in the window, every corner and both temperature ends). ``loop`` at ss (N = 20) and ff (N = 16) on transistors. ``model.calibrated`` is not built yet (pending).
   * - R2
     - The binary search always tries the band above its result, so the first ``hi`` step returned to a band it had left and raised ``error`` on a reachable target.
     - blocks lock, wrong flag
     - Only ``hi`` at band 7 or ``lo`` at band 0 ends in error. A window step back to the previous band ends the search there and sets ``drift``.
     - ``logic`` cases step_up, window_gap (a step up then back, and down then back), unreachable_high, unreachable_low, band7_target and band0_target.
   * - R3
     - The V-I added the same current in every band, so Kvco in MHz/V was equal while frequency rose. Band 7 tuned about 1.27:1 at tt and 1.24:1 at ff.
     - misses band_tuning_ratio
     - ``band_dac`` multiplies the sum of the V-I and bias currents by one gain per band, so K/f is the same in every band.
     - ``osc`` rows band_tuning_ratio and kvco_flatness, every corner and both temperature ends.
   * - R4
     - With Kvco at its floor and Icp·R 10 % low the bandwidth fell to 1.36 MHz, and 1 pF on ``vctrl`` raised peaking to 1.42 dB.
     - misses loop_bandwidth
     - Icp fixed at 18 µA, C2 = 2.0 pF with 1 pF of device load budgeted, K/f within ±12 %. ``ib_cp`` is vdd over an rppd, so Icp·R tracks the filter resistor.
     - ``hopquad.linear`` prints the spread (model, linear). The ``model`` rows loop_bandwidth and loop_peaking are not built yet (pending).
   * - R5
     - The V-I input thresholds fall 1 to 2 mV/K, 165 to 330 mV over the ramp, which moved the V-I current by 5 to 11 % of frequency and ran ``vctrl`` into the pump's compliance.
     - blocks drift_lock
     - The V-I subtracts a current from a matched branch whose gate sits on a vdd-ratio tap, so the thresholds cancel. Budget 20 mV input-referred, ring and bias 5 %.
     - ``osc`` prints the frequency change at a fixed band for ``vctrl`` of 0.38, 0.50 and 0.62·vdd between -40 and 125 °C. ``model.drift_locked`` is not built yet (pending).
   * - R6
     - ``divn`` loaded ``i`` alone, which delayed it by 14 to 21 ps at ss, or 2.6 to 3.7° at 500 MHz.
     - misses quadrature_error
     - Each of ``i``, ``ib``, ``q`` and ``qb`` drives one identical tap buffer in ``div2``. ``divn`` and the monitor take the taps.
     - ``iq`` row quadrature_error with ``divn``, the monitor and the serializer loads, not built yet (pending).
   * - R7
     - The transistor loop needed about 7 µs from a ``vmid`` preset and about 87 minutes a corner.
     - overruns CI
     - The ``loop`` bench presets C1 and C2 to a lock voltage from its own short oscillator sweep, starts with a 100 ps phase error and runs 2.5 µs. It logs its time-point rate.
     - ``loop`` at every corner (lock_typical and lock_corners). The rate and CPU time are in the README.
   * - R8
     - The lock detector sampled the ``fb`` count on the ``ref`` edge that the loop aligns, so counts read 127 to 129 and four 128-cycle windows took 10.2 µs.
     - degrades margin, misses lock_time
     - Sample the Gray count on the falling edge of ``clk_ref`` and declare lock on four 32-cycle counts. Judge lock time in the model from the phase error.
     - ``logic`` case aligned_fb (``fb`` edges on ``ref`` and within ±40 ps of it) and ``model.lock_time_us``.
   * - R9
     - A stopped reference left ``lock`` high while ``dn`` drove ``vctrl`` to its floor.
     - wrong flag, hang
     - A watchdog in the ``fb`` domain forces ``lock`` low after 8 ``fb`` cycles without a ``ref`` toggle and sets a sticky reference-lost bit.
     - ``logic`` case ref_stop: ``lock`` falls within 8 to 12 ``fb`` cycles, loss of lock and reference lost read back, and the loop relocks on the same band.
   * - S1
     - After lock, a loop railed 1.5 % slow averages 31.5 ``fb`` edges in each 32-cycle count, reads 31 or 32, and never differs by 2, so loss of lock is never declared although a cycle slips every 67 cycles. At 0.5 % error lock can even be declared between slips.
     - wrong flag
     - The lock detector must accumulate the count differences after lock and declare loss when the sum reaches ±2, and ``drift_lock`` must be judged from the phase error rather than from ``lock``.
     - ``logic`` cases slip_0p5 and slip_1p5 (lock drops after 320 and 128 cycles), and ``model.drift_locked``, judged from the phase error.
   * - S2
     - An I/Q bench that drives ``div2`` from ideal 50 % sources can't see duty-buffer mismatch, which at 1.8° per 1 % of duty is the largest quadrature error term.
     - misses quadrature_error
     - The ``iq`` bench must drive ``div2`` from the transistor ring and its duty buffers, with mismatch on in them too, and measure at the loaded ``out_*`` pins.
     - ``iq`` bench, not built yet (pending).
   * - S3
     - K/f was bounded only inside the window, but drift after a cold calibration can carry ``vctrl`` outside it, where a lower K/f drops the bandwidth below 1.4 MHz unseen by a bench that picks its band at the same temperature.
     - misses loop_bandwidth
     - ``osc`` also prints K/f over the whole control range. The ``model`` must measure bandwidth and peaking at each temperature end with the band picked at the other end, and report the worst.
     - ``osc`` figures kf_full_min and kf_full_max. The ``model`` case is not built yet (pending).
   * - S4
     - The plan did not say whether ``monitor`` or the logic restores the comparator polarity in the swapped pass. With opposite conventions the two SAR passes diverge and a +4° skew reads -2°.
     - wrong reading
     - ``cmp`` is 1 when the XOR average is above the ladder with ``swap`` low, and below it with ``swap`` high. The logic inverts the swapped pass. Code 0 is 82°.
     - ``monitor`` and ``rtl/hopquad_ctrl.sv`` follow this convention, and the ``logic`` case monitor runs the SAR against comparators with offset. The ``monitor`` bench that joins the RTL to the transistor monitor through ``d_cosim`` is not built yet (pending).
   * - D1
     - Found in design, not in the review of the plan. The plan fed the ring and the V-I from the constant-gm core, so that ring frequency would hold over temperature. With this ring the core current rises about 2.2 times from -40 to 125 °C and band 3 moved by 56 % at a fixed ``vctrl``.
     - blocks drift_lock
     - ``ib_ring`` and ``ib_vi`` are mostly the vdd/R current. After the review of the first loop (L5) ``ib_vi`` is 15 µA of vdd/R plus 5 µA of the core and ``ib_ring`` 37.5 µA of vdd/R less 5 µA of the core, so the core share turns the tuning curve with temperature. This change to the plan has not had a review of its own yet.
     - ``osc`` drift figures at every corner (at most 3.99 %) and ``model.drift_locked``.
