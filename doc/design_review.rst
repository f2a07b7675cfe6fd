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
     - ``osc`` (window coverage and K/f in the window, every corner and both temperature ends). ``loop`` at ss (N = 20) and ff (N = 16) on transistors. ``model.calibrated`` for every N at both temperature ends.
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
     - ``hopquad.linear`` prints the spread (model, linear), and the ``model`` rows loop_bandwidth and loop_peaking hold it at every corner and both temperature ends.
   * - R5
     - The V-I input thresholds fall 1 to 2 mV/K, 165 to 330 mV over the ramp, which moved the V-I current by 5 to 11 % of frequency and ran ``vctrl`` into the pump's compliance.
     - blocks drift_lock
     - The V-I subtracts a current from a matched branch whose gate sits on a vdd-ratio tap, so the thresholds cancel. Budget 20 mV input-referred, ring and bias 5 %.
     - ``osc`` prints the frequency change at a fixed band for ``vctrl`` of 0.38, 0.50 and 0.62·vdd between -40 and 125 °C, and ``model.drift_locked`` judges the ramp from the phase error.
   * - R6
     - ``divn`` loaded ``i`` alone, which delayed it by 14 to 21 ps at ss, or 2.6 to 3.7° at 500 MHz.
     - misses quadrature_error
     - Each of ``i``, ``ib``, ``q`` and ``qb`` drives one identical tap buffer in ``div2``. ``divn`` and the monitor take the taps.
     - ``iq`` row quadrature_error with ``divn``, the monitor and the serializer loads.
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
     - A watchdog in the ``fb`` domain forces ``lock`` low once it has counted 8 ``fb`` cycles after its synchroniser last saw a ``ref`` toggle, which is a few ``fb`` cycles more than 8 after the last ``ref`` edge (the README's control-logic section gives the count), and sets a sticky reference-lost bit.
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
     - ``iq``, which drives ``div2`` from the transistor ring and duty buffers with mismatch in every device and measures at the loaded ``out_*`` pins, 16 samples at tt, ss and ff.
   * - S3
     - K/f was bounded only inside the window, but drift after a cold calibration can carry ``vctrl`` outside it, where a lower K/f drops the bandwidth below 1.4 MHz unseen by a bench that picks its band at the same temperature.
     - misses loop_bandwidth
     - ``osc`` also prints K/f over the whole control range. The ``model`` must measure bandwidth and peaking at each temperature end with the band picked at the other end, and report the worst.
     - ``osc`` figures kf_full_min and kf_full_max, and ``model``, which prints bandwidth and peaking at each temperature end with the band picked there and at the other end (worst 1.419 MHz at ss and 125 °C, N = 20, band 6 picked at -40 °C).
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

Review of the first loop
------------------------

The first transistor loop, its benches and its figures were read again, and the blocks under suspicion were simulated alone at one corner. Findings L1 to L9 come from that reading, F1 to F3 from a further reading of the changed plan, and N1 and H1 were found while the benches below were built.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - L1
     - The probe ran at 20 ps and the main run at 1/(50·f), which moved ``fb`` by 140 to 150 ps, so the 100 ps step was really -50 to +250 ps. With one time step the step still read 74.6 ps, because the probe's reference edges moved the ring's phase by about 25 ps.
     - wrong figure
     - Every ring run steps at 20 ps, checked against the oscillator deck. Alignment runs use the main run's own stimulus and a secant update. ``step_measured_ps`` is printed and fails outside 100 ± 5 ps.
     - ``tests/test_loop_stimulus.py`` (sign, size, first stepped edge) and ``loop`` at tt, ss and ff (99.91 to 100.18 ps).
   * - L2
     - Select switches in the band DAC legs' drains dropped 0.43 V at band 7, ss, 1.14 V and the top of the range, and band 7 tuned 1.298:1.
     - misses band_tuning_ratio
     - The legs are selected on their gates. A deselected leg's gates are parked at vdd.
     - ``osc`` at ss: ``tuning_ratio_min`` 1.354 at 125 °C and 1.395 at -40 °C.
   * - L3
     - The top pumping taps sat at 0.78 and 0.89·vdd, partly beyond the control range, which ends at 0.78·vdd at 1.14 V.
     - misses band_tuning_ratio
     - Six segments from 0.16 to 0.77·vdd, 0.12·vdd apart. The ring's fixed current comes from ``ib_ring``.
     - ``make vi`` (V-I current and band 3 K/f against ``vctrl`` at both temperature ends) and ``osc``.
   * - L4
     - Minimum-length duty buffers gave 3.71° and 4.08° of quadrature error in two of five mismatch seeds at tt.
     - misses quadrature_error
     - The mirror that compares the two branch currents (3.2° of a 3.6° sample) is long and wide, the input pair is 4 µm, and the tail runs at eight times the band current.
     - ``iq`` with 16 samples at tt, ss and ff.
   * - L5
     - K/f spread 0.43 to 0.73/V in the window and fell to 0.33/V outside it, which the linear loop model turns into 1.23 to 2.83 MHz.
     - misses loop_bandwidth
     - A share of the constant-gm core in ``ib_vi`` (+21 % hot) and a share taken out of ``ib_ring`` (-12 % hot) turn the tuning curve with temperature. K/f is 0.430 to 0.610/V in the window, and the rest is process (listed as ``kf_window``).
     - ``osc`` (``kf_min``, ``kf_max``) and ``model`` bandwidth and peaking for every N at both temperature ends, with the band picked at either end.
   * - L6
     - Pump offset, PFD reset widths, monitor accuracy, ``div2`` duty and the ``divn`` release came from block benches that were not committed.
     - unreproducible figures
     - Plain decks in ``benches/`` run by ``hopquad.blockbench`` at one corner.
     - ``make bench-cp``, ``bench-pfd``, ``bench-div2``, ``bench-wincomp``, ``bench-monitor`` and ``bench-divn`` with ``CORNER=tt``, ``ss`` or ``ff``.
   * - L7
     - The PFD reset was 130 ps at ff, under the plan's 150 ps.
     - risk of dead zone
     - None needed. The pump's net charge rises through zero in 5 ps steps from -60 to +60 ps, by at least 0.97 of the DC pump current a step, and both pulses reach full swing at every corner.
     - ``make bench-cp`` and ``make bench-pfd`` at tt, ss and ff.
   * - L8
     - 01010 and 10101 formed a divide-by-2 loop in divide-by-10 mode that only ``div_rstb`` cleared. The old counter failed 42 of 69 upset states at tt.
     - wrong divide ratio after an upset
     - Flip-flop 2 takes q1 or (q0 and q2), which is zero on every legal state and returns every upset within one count.
     - ``make bench-divn`` from all 69 upset states, no failure at tt, ss and ff.
   * - L9
     - The loop bench did not check that its record reached the stop time or bound the mean offset, so a cut record or a free-running ring could pass.
     - wrong figure
     - Every run checks its stop time. Lock needs the mean offset within 100 ps and at least 50 ps of correction after a reference step 100 ps early, which a free-running ring can't give. numpy 2 or later is pinned.
     - ``tests/test_measure.py`` (``check_record``, ``lock_verdict``) and ``loop``.
   * - F1
     - With the benches still to come and a whole transistor loop of about an hour a corner, CI would need 110 to 140 minutes.
     - overruns CI
     - The ``loop`` bench takes the specification's two-run form at every corner, and the whole transistor run is ``make loop-whole``. Oscillator points start from their own operating points, the benches start longest first, and the two configurations run side by side.
     - The README's CPU table and the ``make check`` time of a named run.
   * - F2
     - The windows' common range was set by band 0's window bottom at ff and 125 °C (787.9 MHz), which left no margin for extraction.
     - blocks calibration after extraction
     - Wire loads from the drawn cell's floorplan are in ``ring.sp``, and the 9 % steps were kept. Band 7's window top at ss has 5.85 % to spare above 1000 MHz and band 0's window bottom at ff 5.55 % below 800 MHz.
     - ``osc`` ``window_top_margin_pct`` and ``window_bottom_margin_pct``, ``model.calibrated``, and ``ringosc`` once the ring is drawn.
   * - F3
     - The transistor loop settles 26 to 54 ps off zero because of the pump's switching charge, which a model fitted from DC currents lacks.
     - misses model_agreement
     - ``hopquad.pump.charge_offset`` measures the pump's net charge at zero phase error at the bench's corner, and the model carries it. The pump copies run at 0.8 of ``ib_cp`` and the model carries the pump's gain around its zero-charge point, 1.3 to 1.4 times its DC current.
     - ``loop`` ``model_error_pct``: 8.71 % at tt, 11.99 % at ss and 6.43 % at ff.
   * - N1
     - Noise on ``vbn`` from the bias block, the band DAC, the V-I and the replica bias set the random-jitter estimate at 38 to 40 ps against 12 ps. The ring's own devices gave 4 to 6 ps.
     - misses random_jitter
     - RC filters (520 kΩ rppd, 3.75 pF cap_cmim) on the gate of the ``ib_ring`` output mirror and on the V-I mirror gates, and wider band gate switches. A filter behind the band switches was tried and dropped, because their off-state leakage through its resistor moved ``vbn`` by 84 mV at ff and 125 °C. Devices on the tuning path set the rest.
     - ``jitter`` at tt, ss and ff (listed).
   * - H1
     - The 64-cycle start-up is about one time constant of the preset path, so the first search count sees ``vctrl`` 6 to 49 mV below ``vmid`` and a target just below a band's ``vmid`` frequency costs one window step.
     - degrades margin
     - The start-up holds the preset for 384 cycles, about six time constants at tt. The first count now starts 0.24 to 0.38 mV below ``vmid`` at tt and 1.09 to 2.38 mV below at ss.
     - ``model`` calibration runs at tt and ss (the first count's ``vctrl`` is printed with each calibration), and the ``logic`` reset case, which fails with the old 64-cycle hold.

Of the minor findings, the window comparator's hysteresis is now 11 to 15 mV (``make bench-wincomp`` at tt, ss and ff). The two operating points that stopped at ``xbias.pb`` under mismatch have not come back. In the sign-off run of commit d022556 the ``iq`` bench's 48 samples, with mismatch in every MOS device and the bias core included, started 144 transients, and every initial solution converged (142 by gmin stepping and 2 by source stepping, none by the pseudo-transient fallback). The diode at the end of ``ib_mon`` is still in ``monitor`` and is listed.

Review of the bias change
-------------------------

This section reviews the bias mix of D1 and L5 on its own: ``ib_vi`` is 15 µA of vdd/R plus 5 µA of the constant-gm core, ``ib_ring`` is 37.5 µA of vdd/R less 5 µA of the core, and the gate of the ``ib_ring`` output mirror sits behind 520 kΩ and 3.75 pF. ``bias.sp``, ``vi.sp``, the band DAC and the benches that use them were read again. Two short benches were added for it and run on commit 1ea7738, and every figure below is from the schematic. ``make bench-biasdc CORNER=tt|ss|ff`` sweeps the bias block alone from 1.14 to 1.26 V at -40, 27 and 125 °C, with each output in the diode of the block that it feeds, and prints every current, its change per 100 mV of supply, the copy ratios of the ring and V-I references, and the saturation margin (vds less the model's vdss) of the mirror devices at the corner's own supply. ``make bench-pushing CORNER=..`` runs the bias, the V-I and the ring in band 3 at ``vctrl`` = 0.6 V, each supply at 1.14, 1.2 and 1.26 V, once with the bias on the ring's supply and once with the bias held at 1.2 V, so the difference is the share of the bias. It ran at tt (27 °C, and at -40 and 125 °C through ``python3 -m hopquad.blockbench pushing --corner tt --temp ..``), ss (125 °C) and ff (-40 °C). It loads ``ck`` and ``ckb`` with 20 fF in place of ``div2`` and the monitor, so its absolute frequencies are not those of ``osc``, and only its slopes are used here. All runs took under 3 CPU minutes together. Start-up comes from the existing ``bias`` testbench, whose results are in the README's Blocks section, and was not run again.

Not run for this review: mismatch in the bias block, supply ripple at a frequency (only DC steps of the supply were simulated), the crossings of process and supply (slow at 1.26 V, fast at 1.14 V), and any loop or model run with a supply change after calibration.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - B1
     - The temperature turn of the two references. At 1.2 V and from -40 to 125 °C, ``ib_ring`` falls 12.1 % at tt (34.24 to 30.11 µA), 12.3 % at ss and 11.5 % at ff, and ``ib_vi`` rises 20.2 % at tt (18.60 to 22.36 µA), 18.8 % at ss and 22.2 % at ff, as the design intends. Over all corners, temperatures and supplies ``ib_ring`` spans 25.8 to 40.0 µA and ``ib_vi`` 15.9 to 26.5 µA. The core share taken out of ``ib_ring`` reaches 8.5 µA at ff and 125 °C, a fifth of its vdd/R part, so ``ib_ring`` can't approach zero.
     - none
     - None needed.
     - ``make bench-biasdc`` at tt, ss and ff (``ring_ua_*``, ``vi_ua_*``, ``sink_ua``).
   * - B2
     - The sign and size of the core share against the ring's own temperature coefficient. The ring's frequency falls as an exponent of its current that drops from 0.68 to 0.56 hot, and the share turns the tuning curve against it. The sign is right. The drift at a fixed band and ``vctrl`` is -1.8 to -4.0 % over the corners, negative at every corner, against 5 % for ring and bias in the plan. A larger core share in ``ib_vi`` would take out the remaining negative drift, but it would break the agreement of cold and hot K/f that L5 set.
     - none
     - None needed. The remaining 1 % at ss is the smallest margin of the mix.
     - ``osc`` drift figures in the README (sign-off run of d537c5f), ``make bench-biasdc``.
   * - B3
     - Supply sensitivity of the references. ``ib_cp`` moves 8.3 to 8.6 % per 100 mV, as vdd/R must. ``ib_ring`` moves 9.3 to 10.0 % per 100 mV, more than vdd/R alone, because the core share that is taken out hardly follows vdd (1.4 to 1.9 % per 100 mV). With the first mix of D1 it was about 7.5 % per 100 mV (±4.5 % over the supply range, in the failure note on the constant-gm bias). ``ib_vi`` moves 5.9 to 7.4 % per 100 mV.
     - degrades margin
     - See B4.
     - ``make bench-biasdc`` at tt, ss and ff (``*_supply_pct``).
   * - B4
     - Ring pushing at a fixed band and ``vctrl``. At tt and 27 °C the ring moves 56.6 MHz per 100 mV of supply (6.6 %), and 42.3 MHz of that comes from the bias. With the bias held the ring and V-I push only 14.3 MHz. The total is 67.3 MHz at -40 °C and 40.3 MHz at 125 °C at tt, 41.0 MHz at ss and 125 °C, and 69.5 MHz at ff and -40 °C. With K/f of 0.47 to 0.55/V at tt, 100 mV of supply moves the locked ``vctrl`` by 120 to 140 mV, against 144 mV from ``vmid`` to a window edge. Static supply is covered, because the sign-off corners put slow with 1.14 V and fast with 1.26 V and ``osc`` passes there. A supply change after calibration is not, and the plan's 8.4 % from a window edge to the end of the range does not budget it. At tt a 60 mV change uses 4.6 % of frequency at -40 °C and 2.8 % at 125 °C. A band picked hot at a window edge, then cooled with up to 4.0 % of drift and the supply 60 mV lower, reaches about 8.6 %. That sum adds figures of different runs and was not simulated as one case.
     - degrades margin
     - Open. Derive the vdd/R share of ``ib_ring`` and ``ib_vi`` from a voltage that does not follow vdd (for example a reference at the core's gate scaled onto an rppd), and keep ``ib_cp`` on vdd/R, where Icp·R tracking needs it. That would take the pushing at tt from 56.6 toward the 14.3 MHz per 100 mV of the ring and V-I alone. Since the filters hold both mirror gates above about 80 kHz and the loop corrects below its bandwidth, the case is slow supply drift, not ripple (ripple was not simulated).
     - ``make bench-pushing`` at tt, ss and ff (``pushing_follow_mhz``, ``pushing_held_mhz``, ``pushing_bias_mhz``).
   * - B5
     - Headroom cold at low supply. At ss, -40 °C and 1.14 V every output device and every PMOS copy is saturated. The smallest margins are the ``ib_ring`` diode XMRN (6 mV above vdss) and the ``ib_ring`` output XM_ib_ring (10 mV), and the output cascodes keep 297 mV (``ib_ring``) and 345 mV (``ib_vi``). The output copies match their diodes within 0.4 %.
     - none
     - None needed. The margins of XMRN and XM_ib_ring are small, so any change that lowers ``vcasn`` must be checked here.
     - ``make bench-biasdc CORNER=ss`` (``margin_*`` at -40 °C, ``ring_copy_ratio``). With the stacked references of B6, at ss, -40 °C and 1.14 V, XMRN keeps 261 mV and XM_ib_ring 254 mV, and the output cascodes keep 56 mV (``ib_ring``), 117 mV (``ib_vi``) and 121 mV (``ib_cp``). On a ring rail 50 mV low XC_ib_ring keeps 2.7 mV (``make low-rail CORNER=ss``, operating point).
   * - B6
     - Headroom hot. ``vcasn`` carries half of its current from the core and rises 48 to 72 mV from -40 to 125 °C, while the ``ib_ring`` diode gate ``nr`` falls 63 to 75 mV. The diode-side cascodes XMRC and XMZC and the core-sink cascode XMRK then fall below vdss at 125 °C at every corner, and at ff already at 27 °C (XMRC by 105 mV at ss, 145 mV at tt and 182 mV at ff, at 125 °C), and the sink XMRS by 23 to 47 mV. The copies read high. ``ib_ring`` is 1.0 to 2.8 % above its diode branch and ``ib_vi`` 0.8 to 2.4 %, and the sink carries 0.97 to 0.99 of its share. At ff and 125 °C this takes about a quarter of the designed 12 % turn of ``ib_ring`` away. The ``osc`` drift figures already contain the effect.
     - degrades margin
     - Each NMOS reference (``nm``, ``nz``, ``nr``, ``ncp``) is a diode under a cascode diode of the outputs' size, and each output cascode takes its own reference's gate, so the mains' drains follow their own diode gate at any temperature. ``vcasn`` now feeds only the core's cascode. The vdd/R copies XMRR, XMZR and XMCQ have one or two more fingers for their lower drain voltage. Every copy is within 0.3 % of its reference at every corner and temperature end. With it the ff loop's settling stage stopped at the 400 ps step limit and ran at 200 ps, which its step ladder took, until the settling ring followed the V-I's current. It now runs at 400 ps at every corner (sign-off run of 38a75f0), and the cause of the earlier stop is not found.
     - ``make bench-biasdc CORNER=tt|ss|ff`` at -40, 27 and 125 °C (ring, vi, cp and sink ratios, with ``cp_copy_ratio`` now judged), ``make bench-bias`` at every corner and both temperature ends, ``signoff sim signoff/hopquad.toml loop --corner ff`` and ``--corner ss`` (locked), and ``osc`` at tt, ss and ff. Before the repair ``make bench-biasdc CORNER=ff`` failed at 125 °C (``ring_copy_ratio`` 1.028, ``vi_copy_ratio`` 1.024, ``sink_ratio`` 0.970).
   * - B7
     - Start-up and the filter. The ``bias`` testbench powers the block up from zero supply at each corner and both temperature ends, ss at 1.14 V included. Every output ends within 0.04 % of its operating point, so the core starts into the right state, and ``ib_ring`` comes within 1 % 11.9 to 15.7 µs after the ramp starts at tt and ff and 17.5 to 18.8 µs at ss. The filter's time constant is 1.95 µs nominal and about 2.4 µs with both passives at their high corner, so by arithmetic the filter alone needs 9 to 11 µs to come within 1 %, most of that time. The logic holds the preset for 384 reference cycles (7.68 µs) after ``rst_n``, and nothing on chip delays ``rst_n`` after power-up. The README asks you to wait 25 µs, but a host that releases ``rst_n`` with the supply lets the band search run while ``ib_ring`` is still settling, and the band it picks can be one band off until the window read moves it. That case was not simulated.
     - risk of a wrong band
     - The logic now holds the preset for 1536 reference cycles (30.7 µs) after ``rst_n``, and the README no longer asks for a delay: ``rst_n`` may rise with the supply. The filter was not shortened.
     - ``make bench-bias CORNER=tt|ss|ff`` (and ``--temp -40``) powers the bias up with a ``rst_n`` that ramps with the supply, takes the hold as starting where ``rst_n`` crosses half the supply, reads the hold from the RTL's ``STARTUP_CYCLES``, and fails unless every output comes within 1 % by three quarters of the hold. No logic or model run covers a power-up.

Review of the random jitter
---------------------------

The ``jitter`` bench gave 26.5, 22.6 and 29.7 ps at tt, ss and ff against the specification's 12 ps, and 22 to 29 ps of it came from the control path. A reading of ``hopquad/jitter.py`` and ``hopquad/noise_budget.py``, the bench's control-path ``.noise`` deck at tt summed by device, and what-if runs on that deck found the rows below. The fixes are in the circuits of commit 4c7d995, and every figure is from the schematic. Random jitter is an estimate from ``.noise`` at frozen states and the ring's impulse sensitivity, taken through the linear loop, not a transient measurement.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - J0
     - The plan's jitter budget had lines for the ring (8 ps), the pump (3 ps), the filter resistor (3 ps) and the reference and dividers (4 ps), and none for the control path: every current that sets the ring's frequency between the filter and the ring (V-I, bias, band DAC, replica). That path gave 22 to 29 ps of the 22.6 to 29.7 ps the bench estimated.
     - misses random_jitter
     - The budget counts the control path as a source of its own, and the bench prints it and its split by block (J1).
     - ``jitter`` at tt, ss and ff (``rj_ps`` and its shares). README, Jitter.
   * - J1
     - The control path. At tt the band DAC's fixed (``ibias``) side gave 14.8 ps, the replica diode 10.8, the V-I 10.4, the DAC's ``iin`` side 10.1 and the ``ib_ring`` filter and output 9.9 (root-sum-square shares of 25.9 ps). The fixed share of the ring current, 58 to 68 % of each tail with no part in tuning, passed through the same small mirrors and the replica diode and was copied 7.6 times into each tail. Degenerating the DAC (attempts 2 and 3 in ``doc/failures.md``) reached 19.0 ps and took the V-I out of saturation under mismatch, so bands stopped tuning in 32 of 48 ``iq`` samples.
     - misses random_jitter
     - The fixed share has its own diode and its own half of each cell tail, on a line ``vbnf`` filtered by 1.04 MΩ and about 20 pF. The tuning chain (V-I output, DAC ``iin`` side, tuning diode) runs at eight times its first current at the same current density, the V-I segments at four times, and the replica at full scale. The estimate is 8.70, 9.09 and 8.74 ps at tt, ss and ff, for about 1.1 mW. At tt the control share is 7.19 ps: V-I 5.44, replica and tuning diodes 3.47, DAC ``iin`` side 2.96, bias core 0.86.
     - ``SIGNOFF_CORNER=tt|ss|ff python3 -m hopquad.jitter`` on commit 4c7d995, and the ``jitter`` bench of ``signoff run``. The ``iq`` bench's mismatch samples check that the bands still tune (4 samples at ss run on 4c7d995; the 48 are run in sign-off).
   * - J2
     - The bench took the control path's noise on ``vbn`` alone. The replica's ``XN2`` and the load diodes reach the ring through ``vbp`` (∂f/∂vbp = -1.87 GHz/V with ``vbn`` held), about 3.9 ps at tt on the old circuits.
     - understates random_jitter
     - The bench measures the ring's gain to each bias line (``vbn``, ``vbnf``, ``vbp``) with the others held and runs ``.noise`` on their gain-weighted sum, so a source that reaches two lines is counted once with its correlation. The loop carries the pump's measured pulsed gain.
     - ``jitter`` (``hopquad/sensitivity.py``, ``benches/sensitivity.sp``, ``benches/control_noise.sp``), with unit tests in ``tests/test_sensitivity.py``.
   * - J3
     - The 520 kΩ filter resistor ``XRFR`` on the ``ib_ring`` mirror gate had its 80 kHz corner inside the 0.1 to 2 MHz span where the loop passes oscillator noise, and at 100 kHz its thermal noise was 34.5 % of the ``vbn`` noise.
     - misses random_jitter
     - The fixed share now sits behind the 1.04 MΩ and 20 pF of ``vbnf`` (corner about 7.7 kHz), below the 10 kHz start of the jitter band. ``XRFR`` is still in ``bias.sp``; its share at tt is inside the bias core's 0.86 ps.
     - ``jitter`` split by block.
   * - J4
     - Supply ripple. The ring runs from the supply, and the loop passes supply-induced phase near its bandwidth. Before the control-path change, at tt in band 4 with ``vctrl`` held, the ring pushed 57.8, 34.4, 17.5 and 42.9 MHz per 100 mV at DC, 100 kHz, 1 MHz and 10 MHz, and 20 mV peak at 1 MHz gave 441 ps peak at the ring through the loop's error transfer. The specification sets no row for it.
     - degrades margin
     - Open. The plan's remedy is a regulated rail for the ring, band DAC, replica, V-I and bias references, after the specification is built. The ring and the V-I with its taps stay on one rail, and band 7's window top at ss keeps the plan's 4 % with the ring's supply 50 mV low. Band 7's gain went from 2.21 to 2.35 for it: ``make low-rail CORNER=ss`` reads its window top 6.12 % above 1000 MHz at 125 °C with the ring and V-I 50 mV below vdd (3.85 % before), and 8.90 % on the full rail, while band 0's bottom at ff keeps 6.43 % at -40 °C and 7.35 % at 125 °C. On that rail the ``ib_ring`` output cascode keeps only 2.7 mV at ss and -40 °C, so a regulator more than about 50 mV low needs more ``ib_ring`` headroom.
     - ``make ripple CORNER=tt`` (outside CI), with ``make ripple-check`` comparing the method with a running ring. The figures before and after the change are in the README, and ``make low-rail CORNER=ss`` for the lowered rail.
   * - O1
     - The oscillator sweep ran each point 13 ns and measured the last 9 ns, while the bias lines were still recovering from the ring's first edges. At tt and -40 °C all 40 points read the second half-window 0.29 to 0.70 % faster than the first, and that was the loop probes' +0.32 to +0.49 % offset, which the loop's preset trims and the model's fitted offset had worked round.
     - degrades margin, hides an error
     - Points run 20 ns and are measured over their last 12 ns; a point whose half-windows differ by more than 0.05 % runs again for 40 ns and fails if it still differs. A point with no operating point runs again alone under other solver options.
     - ``osc`` at every corner and both temperature ends, and unit tests in ``tests/test_oscillator.py``. The loop's pump-off probes still trim the preset (open: ``oscillator_sweep_offset``).
   * - O2
     - At ss and -40 °C band 5 at 0.433 V found no DC solution, so ngspice fell back to its transient start, a 10 µs transient from zero whose end it keeps as the operating point. The fixed-share filter and the bias filters take tens of µs, so ``vbnf`` sat at 0.14 V instead of 0.52 V, the ring never started and the sweep read 0 Hz.
     - wrong figure
     - A point whose operating point came from the transient start counts as one without an operating point and runs again alone under the next nodeset and option pair. When the log of a run of several points shows one, every point of it runs again alone.
     - ``osc`` at ss and -40 °C, and ``tests/test_oscillator.py``.
   * - P1
     - A bypass of the fixed-share filter tied to ``preset`` opens at the last search step, which changes the band on the edge that drops ``preset``. In the model, a target 1 % below band 3 at ``vmid`` ended the search on band 2 with ``vctrl`` settled above the window and ``drift`` set, because the fixed share still lagged at the window read.
     - blocks lock
     - The ring has a port ``fast`` of its own, driven by its own flip-flop in the logic, high in start-up and the search and for 24 reference cycles after every band change (search steps, window steps, a manual band load). The filter node comes within 1 % in 284 to 350 ns at tt with the bypass closed. The model carries the fixed share's lag.
     - ``logic`` case with the target just below an odd band, run on the model's lag (``make logic``). The model's nominal parameters are not yet refitted to the new circuits (open: ``model_nominal_stale``).
   * - P2
     - With the bypass closed the 20 pF node still settles with C/gm, 41 ns at band 4 and 74 ns at band 0, longer than the ``iq`` bench's 22 to 40 ns holds between its N steps.
     - wrong figure
     - The ``iq`` bench starts each N from its own operating point, and its probe window is counted in ring periods.
     - ``iq`` at tt, ss and ff (48 samples).

Review of the quadrature
------------------------

The ``iq`` row printed 2.48° at worst on the circuits before the control-path change, but it averaged the rising and falling delays at the differential crossings, where a duty error cancels. Reading the edges of the sign-off run again, and the bench's own runs at tt and ss, gave the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - Q1
     - The quadrature figure was taken at the differential crossings as the mean of the rising and falling delays, so output duty errors cancelled and a lone phase's delay was shared with its complement. The serializer samples the rising edges of ``out_i``, ``out_q``, ``out_ib`` and ``out_qb`` at its ``sg13g2_inv_8`` threshold. ss sample 5 read 1.88° on the differential figure and 3.81° at those edges.
     - misses quadrature_error
     - ``iq`` judges the four rising-edge spacings, in degrees of each I cycle, at the operating point of an ``sg13g2_inv_8`` probe with its input tied to its output in the same sample. It prints the differential figure, each output's duty, the alternating term (the ``ck`` duty error through ``div2``) and the rest.
     - ``tests/test_iq.py`` (perfect quadrature, output duty errors, a ``ck`` duty pattern, a lone delay, Q leading, swapped phases, the threshold level, missing and garbled records). ``signoff sim signoff/hopquad.toml iq`` at tt and ss, 16 samples each.
   * - Q2
     - A probe window of fixed length held only two edges of a 540 MHz ring at ss, and the band read as stopped. The measured window of three I cycles did not hold ``divn``'s load pattern, which repeats once a feedback cycle, and read up to 0.12° off its mean.
     - wrong figure
     - Each probe counts whole periods after its settling time, in a run sized for a 450 MHz ring, and a point without a frequency fails the sample with its band and ``vctrl``. The measured run holds one whole feedback cycle (N/2 I cycles) from 8 ns.
     - ``tests/test_iq.py`` (probe window, whole cycle, failure reasons). ``make iq-settle``.
   * - P4
     - Duty budget. ``ck`` duty σ was 0.81 to 0.90 % over 16 samples a corner, 1.8° of alternating I/Q spacing error for each 1 %, and the single-ended rising-edge spacings read 4.23°, 4.96° and 4.41° at tt, ss and ff (sample 14). Runs with mismatch in one group at a time (tt, N = 18, eight seeds) put most of it in the duty buffers: input pair 0.51 %, P mirrors 0.27 %, delay cells 0.26 %, N4 and N5 0.16 %, output inverters 0.12 %. The input pair loads the ring nodes, and tripling the devices off the ring nodes alone left about 0.62 %.
     - misses quadrature_error
     - A trim pair in each duty buffer steers current between its branches from 5 kΩ and 150 fF RC averages of ``ck`` and ``ckb``, so the duty error falls by the trim loop's gain, 2.1 to 2.8 at tt, ss and ff (``make duty-trim``), not to the trim pair's offset. Nothing is added to the ring nodes ``a`` and ``ab``, band 7's window top at ss and 125 °C moves by -0.08 %, and the trim costs about 1.3 mW. The benches hold both averages at mid supply in the operating point, because with the ring held the trim's loop stopped it in 4 of 24 samples.
     - ``iq`` at tt, ss and ff (48 samples), read on the single-ended rising edges at the ``sg13g2_inv_8`` threshold: worst 2.01°, 2.54° and 1.75°, with ``ck`` duty σ 0.30, 0.43 and 0.29 % (``signoff sim`` on the duty-trim circuits). The sign-off run covers it at every corner.
   * - P3
     - CI budget. The sign-off run of commit 83a263c took 121 minutes and 905 core-minutes of bench points, and that of 41cb9c9 78 minutes and 594, against a plan of 75 minutes on 8 cores with about 150 core-minutes to spare for the benches still to come. Each oscillator sweep point spends about half of its CPU finding its operating point.
     - blocks CI
     - The ``iq`` bench starts each N at the table's lock point and reruns only an N that is off target, N = 18 and 20 starting moved by the share that N = 16 read, and the monitor is a tap load in the sweep and the ``iq`` deck. Seeding every node of a sweep from one point's operating point saved nothing and was not taken in.
     - The README's CPU table. The sign-off run of 38a75f0 took 49 minutes and 362 core-minutes of bench points, with the longer ``loop`` and ``model`` benches of the review of the loop bench. The kick transient holds both rings off balance, which ended the ff ``jitter`` point's hang in the run of 2d54886.
   * - P5
     - ``div2`` false state. With both rings held off balance and ``rstb`` high from the start, ``div2`` at ss and 125 °C ran with ``i`` and ``q`` at the ring's rate and half the swing, and ``divn`` saw no edge, so the ``jitter`` point at ss stopped in the sign-off run of e4dee02.
     - stops a bench
     - The kick transient holds the dividers' reset for its first 2 ns, as the logic holds ``div_rstb`` after power-up. The circuit still holds the state once it is in it, and the logic's loss-of-lock path does not reset the dividers.
     - ``signoff sim signoff/hopquad.toml jitter --corner ss`` on 4eed480, and the sign-off run of 38a75f0 (8.85 ps at ss). No bench shows recovery from the false state after start (open: ``div2_false_state``).


Review of the loop bench, the model and the logic
-------------------------------------------------

A review read the loop decks and waveforms of a sign-off run of commit 3e07550, tried edits of the bench code, the RTL and the model on copies, and ran the logic on its synthesised netlist. Rows T3 to T5 and M4 cover the bench verdicts, the corners by name, the operating-point retry and the model's run folder. Rows G1 to G4 are the logic's part. The OpenSTA and ``divn`` figures of G1 and the 11 of 32 edits of G3 are the review's, not rerun here. The logic's fixes are in commits 2346552, 29c2f8d and c70cc03, and every figure of their covering runs is from the RTL around the real-number model or from the Yosys netlist on the kit's typical cells. Rows T1, T2 and T6 are the loop bench's own findings, and their fixes' figures come from ``signoff sim -j 2 signoff/hopquad.toml loop --corner tt|ss|ff`` on commit 18d0b75, run one corner at a time on the schematic, and from the pump-off check that ``make loop-drift`` runs on the same commit. Rows M1 to M3 are the findings on the model, and their figures are from the model fitted to schematic block runs.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - T1
     - The settling run's transistor V-I drove nothing. ``xvi`` fed the band DAC and the replica bias, whose ``vbn`` and ``vbp`` went nowhere, and the behavioural ring read ``v(vctrl)`` directly, while the README and the bench's own message listed ``vi`` among the transistor blocks of that run.
     - wrong claim
     - The behavioural ring follows the V-I's output current, read in a 0 V source between the V-I and the band DAC. Its curve is log frequency against that current, fitted to the bench's own sweep points at the corner, with the current at each swept ``vctrl`` from a DC run of the settling circuit with the pump off (``benches/loop_vi.sp``). The run fails when the current leaves the fitted span.
     - ``tests/test_loop_stimulus.py`` (the ring follows the fit against the sensed current, the sense source is in the deck, ``v(vctrl)`` is not in the ring) and ``tests/test_loop_verdict.py`` (the current curve's reading, span and nodeset walk). At tt the fit gives 0.52936 V and 0.5888/V, against 0.52936 V and 0.5887/V from the fit on ``vctrl``, and the static phase error is 43.34 ps against 43.41 ps.
   * - T2
     - The ten-cycle correction was half free-running drift at ff. The start tolerance of 2e-4 of the period let a pump-off ``fb`` drift up to 4 ps a cycle, and a rerun of the ff deck with ``cp_en`` held low moved 21.2 ps of the printed -40.14 ps. The verdict's C1 sign and its two-thirds rule could also be edited away without a failing test.
     - wrong figure
     - The start probes trim the preset until the ``fb`` period is within 2e-5 of 20 ns (0.4 ps a cycle), with a secant step from the second probe on and at most five probes. The drift that the last probe's period predicts over the ten cycles is taken off the printed correction, and the two-thirds rule and the C1 sign are judged on the rest. The bench prints the printed correction, the drift, the net correction and the end error.
     - ``tests/test_loop_verdict.py``: a loop that corrects, drift alone, a reversed pump, a weak correction, an overshoot, drift on either side of the correction and C1 against the error, each with the start error of both signs, and the start trim's tolerance. ``tests/test_loop_verdict_edits.py`` applies four edits to a copy (C1 sign reversed, two-thirds rule removed, drift left in, tolerance ten times wider) and each fails those tests. The pump-off rerun of the ten-cycle deck (``python3 -m hopquad.loop --drift-run``, as ``make loop-drift CORNER=ff`` runs it) drifted +1.08, -2.75 and -0.41 ps at tt, ss and ff, where the probe predicted +1.12, -1.66 and -3.34 ps. The bench printed net corrections of -29.03, -29.77 and -24.69 ps and end errors of +1.11, -0.34 and +5.62 ps against a bound of 20 ps.
   * - T6
     - In lock at tt ``up`` is about 52 ps wider than ``dn`` although ``fb`` leads by 43 ps, and the README did not say where the static phase error comes from.
     - missing figure
     - The settling run measures the ``up`` and ``dn`` widths at mid supply over its lock window and splits the mean offset into the pump's part, the width difference that the pump needs for zero net charge (its switching charge and the mismatch of its currents and switches), and the PFD's part, the skew of its own paths, which is the rest.
     - ``tests/test_loop_verdict.py`` (known widths and offsets in both orders, the nearest ``fb`` edge, a missing pulse, a pulse that does not end). ``loop`` at tt, ss and ff: the pump's part is +52.49, +78.72 and +37.99 ps and the PFD's part -95.85, -139.44 and -68.04 ps, so the PFD's paths make ``fb`` lead and the pump takes back a little over half.
   * - T3
     - Of 39 edits of the bench code tried against the 381 tests, these passed unnoticed besides the ten-cycle ones: the ring-count check weakened, the step tolerance and the ``iq`` frequency tolerance ten times wider, ``kf_limits`` returning its minimum and maximum swapped or reading the first band only, ``lock_verdict`` taking the correction as ``abs()``, ``check_currents`` and the monitor error picking the worst by signed value, and ``lock_time_case`` using its fast start alone. The tests fed these verdicts equal values, one band or a single sign, so none of them could tell.
     - hides an error
     - Each verdict has a known-answer test with unequal values in both orders: one fb cycle of N ± 1 ring cycles at either end, steps 5.2 ps off on either side, a ring held 1.6 or 2 % off target, three bands of K/f 0.40, 0.50 and 0.60/V in three orders, an offset that grows 55 ps away from zero, a pump mismatch of -7 % against +3.5 %, monitor errors of -0.7° against +0.3°, and lock times of 1.2 and 0.8 µs from the slow and fast starts in both orders. The ring-count check is a function of its own (``loop.check_ring_cycles``). Every verdict read the right answer, so no verdict changed.
     - ``tests/test_verdicts.py``, and ``tests/test_verdict_edits.py``, which applies each edit of ``tests/cases/verdict_edits`` to a copy of the package and requires the verdict tests to fail there (9 edits, all caught).
   * - T4
     - A configuration with one more corner, such as the specification's crossings of process and supply, stopped every bench with ``KeyError``, because ``Setup``, ``model``, ``iq`` and the block benches looked the corner's name up in the table of tt, ss and ff, and the loop and jitter benches took N from a table of the same three names.
     - blocks a bench
     - The corner's process, supply, temperature and passive corners come from what signoff exports (``SIGNOFF_PROCESS``, ``SIGNOFF_VDD``, ``SIGNOFF_TEMP``, ``SIGNOFF_RES``, ``SIGNOFF_CAP``, ``SIGNOFF_HBT``), and the table serves the three named corners only when a bench runs by hand. An unknown name without them fails with the names of the missing variables. N follows the table's corner of the same process, and a mixed process takes tt's. For a corner outside the table the ``model`` bench takes the run's temperature as the corner's own, because signoff exports only the run's, so it runs the drift and lock-time rows at each temperature end there.
     - ``tests/test_corners.py`` (a ``Setup`` at ``sf_hot``, the signoff files at another name, unknown and garbled corners, the block bench's header). At ``sf_hot`` (sf, 1.14 V, 125 °C, a corner of ``tests/cases/crossing_corners.toml``) on commit 2ec5bf8, schematic: ``signoff sim -j 1 .. osc --corner sf_hot`` met every ``osc`` row at both temperature ends (8 bands, smallest tuning ratio 1.3398, K/f flatness 2.63 % at worst), ``iq`` with 2 mismatch samples met quadrature_error at 1.419° at worst, searching the band since the lock-point table holds no ``sf_hot``, and ``model`` at 125 °C met loop_bandwidth (2.429 to 2.501 MHz), loop_peaking (0.806 dB at most), calibration, drift_lock and lock_time (2.74 to 2.78 µs). ``python3 -m hopquad.blockbench cp --corner sf_hot`` with the three variables set by hand passed. ``make crossing BENCH=osc CROSSING=fs_cold`` (fs, 1.26 V, -40 °C) on commit 07c8cdf met every ``osc`` row at both temperature ends as well (smallest tuning ratio 1.3888, K/f flatness 4.6 % at worst).
   * - T5
     - At a corner outside CI's three, two ``osc`` points stopped on ``xbias.pb`` with "Timestep too small" at their initial point, while the ``bias`` testbench started cleanly there, and the same points converged with the ``xbias.pb`` nodeset 50 to 150 mV lower. The sweep of that commit did not retry. The retry added since (commit 41cb9c9) walked that nodeset 50 and 100 mV lower but not 150 mV, and the ``iq`` bench still started each point once.
     - blocks a bench
     - One retry in ``hopquad/retry.py`` serves the oscillator sweep (and with it the loop's search, the model's curves, the jitter bench's band sweeps, ``vi`` and ``low_rail``) and the ``iq`` bench. A point without an operating point, or with one from ngspice's transient start, runs again alone on a ladder of ``xbias.pb`` nodesets 0.55, 0.60, 0.65, 0.70, 0.50 and 0.45 V below vdd, each with the bench's option sets. Every retry is logged, any other ngspice error fails at once, and the point fails only when every start fails. The jitter bench's kick, noise, pump and phase-detector decks, the sensitivity decks and the ripple decks run again whole down the same ladder (``retry.run_deck``), and the jitter bench's edge stages run again with their block's other ports tied to ground or vdd. The loop's own decks and the block benches still start once.
     - ``tests/test_retry.py`` (a stand-in for ngspice that fails the first tries, a point failing every start, other errors, the transient start, the ``iq`` deck's nodesets), ``tests/test_oscillator.py``. In that ``osc`` run at ``sf_hot`` and -40 °C, bands 0 and 7 at 0.25 V stopped on "Timestep too small" at ``xbias.pb`` in their initial point, and each found its operating point alone at the next start (the same nodeset without KLU). At ``fs_cold`` and -40 °C band 4 at 1.01 V did the same and started alone at the next start. Every other point of both corners and every ``iq`` point started at once. ``make crossing BENCH=jitter CROSSING=sf_hot`` on commit 4eda02e retried the sensitivity deck once (no KLU) and ``divn``'s output stage once (ports tied to ground), and met ``random_jitter`` at 9.02 ps.
   * - M4
     - ``make model CORNER=tt TEMP=125`` stopped without ``build/model/tt_125/header.spice``, because ``mk/model.mk`` passed a relative ``SIGNOFF_DIR`` and ngspice starts inside that folder. ``mk/jitter.mk`` and ``mk/iq.mk`` pass relative folders the same way.
     - blocks a target
     - ``Setup`` resolves the run folder once, and signoff's header and netlist with it, so every path in a deck is absolute whatever folder make passes. ``mk/model.mk`` passes an absolute folder too (commit 1be300b).
     - ``tests/test_corners.py`` (a relative folder, with the includes checked from inside it). ``make model CORNER=tt TEMP=125`` on commit 2ec5bf8 wrote ``build/model/tt_125/header.spice`` and ran its first ngspice run, the pump currents, through. It was stopped in the second run, and the rest of the bench was not run.
   * - G1
     - ``div_rstb``, ``preset`` and ``cp_en`` were gate decodes of the 3-bit state, and LOCKED (100) to ACQUIRE (011) flips every bit. On the Yosys netlist with OpenSTA at the slow corner ``div_rstb`` dropped for about 150 ps (110 at typical, 75 at fast) and ``preset`` pulsed for about 100 ps. A 120 ps low pulse on ``rstb`` at tt reset ``divn`` (÷9) at one of nine clock phases tried, which gave an extra ``fb`` edge and put every later edge 2.22 ns late.
     - slips the loop
     - ``cp_en``, ``preset``, ``div_rstb`` and ``error`` are flip-flops loaded from the sequencer's next state, so they change on the same reference edge as before. ``band``, ``fast``, ``nsel`` and the monitor outputs were flip-flops already.
     - ``make logic-netlist``: every bit of ``band``, ``fast``, ``nsel``, ``cp_en``, ``preset``, ``div_rstb``, ``mon_code``, ``mon_swap`` and ``mon_clk`` is a flip-flop's output through buffers or inverters only (920 cells on commit c70cc03). The planted edit ``decoded_controls`` fails it on ``div_rstb``, ``preset`` and ``cp_en`` (``make logic-edits``, ``tests/test_edits.py``). The bench's existing checks of the loop controls' timing pass unchanged. OpenSTA was not rerun.
   * - G2
     - STATUS bit 0 read the registered lock, not the ``lock`` output. With the reference stopped for 2 µs in lock, the ``lock`` pin read 0 while STATUS read 0x01 (lock 1, reference lost 0).
     - wrong flag
     - STATUS bit 0 is the ``lock`` output, and bit 2 is the held reference loss or the feedback domain's watchdog flag, so the outage shows while it lasts. The register read needs no reference edge.
     - ``logic`` case ref_stop reads STATUS 1 µs into a 2 µs outage without waiting on ``clk_ref``: 0x04 with ``lock`` low. The edit ``status_registered_lock`` (the old read) fails it.
   * - G3
     - The logic bench passed 11 of 32 edits of the RTL: lock after one window, counts of 31 or 33 taken as exact, good windows not consecutive, ``clear`` keeping ``drift``, a reference loss in lock restarting the search, the window read without its persistence, the search threshold moved by one count, and four clock-crossing edits that RTL simulation cannot see (a binary count in place of Gray, a synchroniser stage removed, ``win_hi`` and ``win_lo`` unsynchronised, the ``fb`` reset released without its synchroniser).
     - misses faults
     - New cases fast_fb_1p5, fast_fb_3p2, window_chatter and count_129, and new checks in calibrate (lock no sooner than 384 cycles after the loop closes), drift_after_lock (``clear`` drops ``drift``) and ref_stop (the loop controls hold through the loss and relock, STATUS in the outage). The crossings are checked on the netlist: each synchroniser takes one flip-flop or pin straight into a chain with two stages on one edge, each reset comes from a two-stage synchroniser of its own clock, and each crossing word changes at most one bit a step from reset.
     - ``make logic-edits`` applies 10 behavioural edits (this branch's own versions of the review's seven, both directions of the threshold, the old STATUS read and the old end-band error) and 5 structural ones to copies. Each behavioural edit fails the whole bench and each structural one the netlist check, and none is missed. ``tests/test_edits.py`` runs each edit against the cases it names, and those cases without it.
   * - G4
     - SETTLE read a hysteretic flag that the loop's own overshoot had latched. In a model run at ss and 125 °C with a band 7 target of 1055 MHz (N = 20 on a 52.75 MHz reference), ``vctrl`` rose to 0.782 V, above the trip point of 0.717 V, and settled phase-locked at 0.7004 V, 4 mV above the release point of 0.696 V. ``win_hi`` stayed set and the search ended in ``error`` on a reachable target. The same holds for ``win_lo`` at band 0.
     - blocks lock
     - With the flag persisting at band 7 or band 0, the loop settles for another 256 cycles and the logic takes one 32-cycle closed-loop count. An exact count goes on to ACQUIRE and sets ``drift``, and a count that misses, or a window that misses before lock, ends in ``error``. The unreachable cases now aim 15 % beyond the end bands at the rails.
     - ``logic`` cases band7_hysteresis (``model/ss_125.params`` from the ``model`` bench of ``signoff sim`` on 545a581, ring scaled by 0.97168 so that band 7 locks 4.4 mV above the release point: peak 0.7742 V, lock at 0.7002 V with ``win_hi`` set, 672 cycles after the loop closed) and band0_hysteresis (nominal parameters: low point 0.4161 V, lock at 0.4611 V with ``win_lo`` set). The edit ``end_band_fails_at_once`` fails both. unreachable_high and unreachable_low still end in ``error``.
   * - M1
     - The model rows took the pump gain at the zero-charge point (1.381 at tt and 27 °C), the loop comparison the gain averaged over 100 ps above it (1.153). On the model alone the two gains moved the bandwidth from 1.963 to 2.275 MHz, but their 100 ps step transients differed by 2.53 % of the step, so ``model_error_pct`` could not see a 17 % gain error, and the lowest bandwidth row rested on a gain that no transistor run confirmed.
     - wrong figure
     - One pump model for every row. The bench measures the pump's net charge a cycle at 13 skews from about 150 ps below to 150 ps above its zero-charge point, with the divider's ``fb`` edge, and the model takes each cycle's charge from that cycle's skew in the table, with the zero-error charge at zero skew. Beyond the table the charge goes on linearly with the DC currents. ``phase_step`` uses the same table for any step, and fits the blocks once for each preset.
     - ``tests/test_model.py``: a cycle's charge against known tables on both sides of zero skew, beyond both ends and near both rails; the model's bandwidth at table slopes of 1.3 and 2.6 against the linear loop; a reversed table stops the model. The bench prints whether each step run stays inside the table. ``signoff sim -j 2 signoff/hopquad.toml model --corner tt,ss,ff`` on commit 545a581: bandwidth 1.515 to 2.482 MHz and peaking at most 0.993 dB at both temperature ends. ``make model-compare`` on commit 81e4b6e against the committed tt settling run: 7.52 % of the 100 ps step (9.31 % with the old mean gain), and the model's own 15 ps and 100 ps responses differ by 8.30 % of their steps. The transistor loop on a small step is the loop bench's to add.
   * - M2
     - The README gave the pump gain at 27 °C (1.31 at tt, from the block testbench with a squared ``fb``), while the model measured 1.415 at 125 °C, so a linear check from the README's figures read the tt 125 °C bandwidth 10 to 12 % low. The K/f that each model point used was not printed.
     - wrong figure
     - The bench prints the table's gain at the zero-charge point (``pump_gain``), at zero skew and over 100 ps above the zero-charge point at each temperature end, and the K/f at the lock point of each bandwidth case (``kf_per_v``).
     - ``signoff sim -j 2 signoff/hopquad.toml model --corner tt,ss,ff`` on commit 545a581: at the zero-charge point 1.344 and 1.401 at tt (-40 and 125 °C), 1.331 and 1.404 at ss, 1.366 and 1.361 at ff; over 100 ps 1.130 to 1.239; K/f at the bandwidth points 0.365 to 0.590/V, the lowest at 125 °C on the band picked at -40 °C above the window. The README's model and ``cp`` sections give them.
   * - M3
     - When ``vctrl`` railed, the zero-error charge had no compliance limit. Band 0 at N = 18 took ``vctrl`` to 1.2079 V at 20 µs, and the supply assertion fired 46,000 times. On the earlier ``model/nominal.params`` the same case reached 1.2082 V at 20 µs and 1.2721 V at 100 µs.
     - wrong figure
     - Outside the span of its measured points, the zero-skew charge is scaled by the pump's table current (up for a positive charge, down for a negative one) over its value at the end point, and the charge from zero skew by the current of the longer pulse over its value at the table's ``vctrl``. Both fall to zero at the rail that they drive toward.
     - ``tests/test_model.py``: band 0 at N = 18 for 20 µs on ``nominal.params`` and ``low_supply.params`` stays within the supply (1.2000 and 1.1400 V), and a railed loop on a known pump, which reached 1.2036 V with the zero-skew charge held, stays within it.
   * - C1
     - ``.ci/run`` installed pytest and numpy with ``pip`` into whatever ``python3`` it found. On a system Python that is externally managed, ``pip`` refused and CI stopped before any test.
     - blocks CI
     - The Makefile builds ``build/venv`` with pytest and numpy on its first run and puts it first on ``PATH`` for every target, so the benches that signoff starts as ``python3`` find numpy there. ``.ci/run`` installs ``make``, ``patch`` and ``python3-venv`` with apt when it runs as root, and calls no ``pip`` of its own (commit 2f0cbb4).
     - ``make test`` in a clean clone of commit 17cdf90 with an empty HOME and the system's Python 3.13, which is externally managed, first on ``PATH``: the venv was built and 853 tests passed. ``bash .ci/run`` in a clean clone with an empty HOME, the last on commit 38a75f0, with the pyenv Python that this machine puts first.

Review of the drawn ring
------------------------

A review built the ring with ``make layout``, extracted it, ran one ring point (band 4, mid supply, tt) on the schematic, the extracted netlist and the extracted netlist with its fingers merged, ran the slow corner's band edges on the extracted ring, stepped the duty trim, split the supply by block, reran the jitter bench at tt, and timed a clean clone's ``.ci/run``. Its findings are below. The figures of the fixes come from the commits named in each row, on the extracted ring where the row says so and otherwise on the schematic. The ring is not back in ``signoff/hopquad.toml`` yet, so rows X4 and V5 and part of X3 stay open and are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - X1
     - The crossed return made ``a`` and ``ab`` 332 µm long, 78.5 and 77.0 fF each with 29 fF between them, against 33.5 fF on ``b`` and ``c``. ``b``'s drain bus ran 0.3 µm from vdd. The extracted ring ran 9.8 % below its schematic at band 4, mid supply and tt.
     - loses range
     - The cells stand in rows, cell 2 under cells 3 and 1 with cell 3 mirrored, so the crossing sits inside the cells and every stage wire is 30 to 48 µm. True and complement tracks are 2.8 µm or more apart, the drain buses 1.5 µm from vdd, and the cell is 438.46 by 153.84 µm. ``a`` and ``ab`` still climb about 35 µm to both duty buffers, so they carry 44.9 and 46.3 fF against 31.8 to 33.5 fF. Trim fingers on ``b`` and ``c`` brought all six within 8.7 % but cost 4 % of speed, so they were taken out, and the spread stays open.
     - ``make ring-wiring`` (extracted wiring by node, the table in ``circuits/ring.sp``), ``signoff run signoff/ring.toml`` (DRC, LVS and the uncrossed-stage fault), ``make ring-split``: 903.37 MHz extracted against 933.18 MHz schematic.
   * - X2
     - Magic writes one device a finger, and the kit's model gives each a whole device's outer fringe and the post-layout length, so the 10 % mixed convention and wiring. A merge that ignored junction areas and orientation made up mismatch.
     - wrong figure
     - ``hopquad.netlist.merge`` merges only fingers equal in every node and parameter, drain and source in one order with their areas and perimeters swapped with them, into one instance with ``m``. ``Setup`` applies it to every netlist that a bench reads (1298 devices of the extracted ring become 313).
     - ``tests/test_netlist.py`` (every node's junction area and perimeter unchanged, a DC group carrying five times one finger's current, fingers differing in one node or parameter kept apart, garbled input). One extracted point ran 3.4 times faster, and moved by 0.005 %.
   * - V3
     - The merge must keep every node's junction area, or the extracted ring's mismatch and capacitance are made up.
     - wrong figure
     - As X2. Equal devices of the schematic merge too (``XP1`` and ``XP2`` of the replica bias into ``m`` = 2), which has the same mean and the mismatch of the summed area.
     - ``tests/test_netlist.py``.
   * - V4
     - No run split the extracted ring's speed into convention and wiring.
     - missing figure
     - ``make ring-split`` runs band 4 at mid supply at tt on the schematic, on the schematic written finger by finger at ``pre_layout=0`` with its estimated wiring, and on the merged extraction.
     - On the new floorplan the convention makes the ring 5.63 % faster and the wiring 8.82 % slower, -3.19 % in all. On the one-row floorplan the wiring cost 15.47 %.
   * - X3
     - At ss and 125 °C the extracted duty buffers held ``ck`` at a third of the ring (ring 1017.6 MHz, ``ck`` 339.2 MHz), because the cross pair between the buffers could hold a state of its own. No bench compared ``ck`` with the ring.
     - wrong clock
     - A cross pair at 0.35 of the first inverter (``XN8`` 1.4 µm, ``XP8`` 2.12 µm) was tried, at a cost of +0.57, +1.05 and +0.26 % of ``ck`` duty at tt, ss and ff, and taken back, because with it the ``loop`` bench's ten-cycle run at ss stopped correcting (+1.32 ps against -29.76 ps). ``osc``, ``ringosc``, ``iq`` and ``loop`` count the ring's cycles on ``a`` - ``ab`` beside ``ck`` and fail when the two differ by more than one. ``ringosc`` starts band 7 at vdd - 0.25 V from each rail of the duty averages.
     - ``make duty-start``: at ss and 125 °C, band 7 at 0.85 and 0.89 V, ``ck`` follows the ring (1010.0 to 1018.8 MHz) from both rails and from mid supply, where before it ran at a third. ``tests/test_oscillator.py``. On the new floorplan ``ringosc`` finds a second limit: at ss and 125 °C band 7 at 0.89 V runs the ring at 1085 MHz and ``ck`` stops, and at ff and 125 °C at 1.01 V (1548 MHz) ``ck`` skips cycles. There ``mid`` rises until the pull-up copy leaves saturation while ``ckavg`` and ``ckbavg`` rise together, so the trim sees no difference to correct; ``make duty-start`` on commit 044b3b5 reads no ``ck`` cycle at 125 °C at ss, tt and ff. At ss and -40 °C the start from ``ckavg`` at vdd still gives ``ck`` at a third of the ring (401.5 against 1205.3 MHz). The buffers' speed at the top of band 7 and that start are open.
   * - X4
     - Extracted, band 7's window top at ss fell to 966.6 MHz at 125 °C, under the plan's 1040 MHz.
     - loses range
     - Not done. On the new floorplan band 7 at 0.89 V reaches 1085 MHz at ss and 125 °C on the ring's own cycles, which X3's buffer limit keeps from ``ck``.
     - ``ringosc`` at ss (listed).
   * - X5
     - At ss a point with 3 full cycles in the 12 ns window raised an error that the reader did not catch, and a point found only through ngspice's transient start gave a figure.
     - blocks a bench
     - A point with too few cycles runs again at the long length, as an unsettled one does, and fails with its count if still short. A sweep run that took the transient start reruns every point alone, and a point that only the transient start finds fails. ``ringosc`` runs each band's two ends, 16 points a temperature end, and the two rail starts.
     - ``tests/test_oscillator.py``, ``tests/test_retry.py``, ``tests/test_ringosc.py``.
   * - X6
     - ``make check`` took 82 minutes with both configurations starting a point on every core.
     - blocks CI
     - ``make check`` gives hopquad seven cores and the ring one, so no more points run than there are cores. The ``model`` bench's pump table counts one cycle a skew after its settling cycles, which saves about 12 % of its CPU with every figure within 0.002 MHz, 0.001 dB and 0.01 ps at tt.
     - The README's CPU table, from the clean-clone run named there.
   * - V2
     - With the monitor bench, the ring's configuration and the faults, the budget reaches about 512 core-minutes.
     - blocks CI
     - As X6. The monitor bench is not built yet.
     - The README's CPU table.
   * - K1
     - The duty trim's loop gain is about 2, while the comment and row P4 said the loop closes on the trim pair's offset.
     - wrong claim
     - ``make duty-trim CORNER=..`` steps 60 mV behind ``XRA`` and prints the applied step and the loop gain. The comments and P4 give the measured gain.
     - ``make duty-trim`` on the buffer as drawn (commit 96092df): loop gain 2.37, 2.24 and 2.74 from the duty at tt, ss and ff (2.27, 2.25 and 2.62 from the averages), with ``ck`` duty 49.96, 50.43 and 49.65 %.
   * - K2
     - The jitter split named devices only, the ring's flicker entered through a signed cross term that cancelled it, and the output path and the power by block were not given.
     - missing figure
     - The split lists source classes and resistors, the ring's flicker takes each load's share by the correlation that the cross term shows, the output path (duty buffers, ``iq_driver``, ``div2``'s tap buffers) has its own line, and ``make power-split`` gives the supply by block. The V-I tap string runs at four times its current, each resistor four times as wide.
     - ``jitter`` at tt on commit 63fa6c7: 8.35 ps, control path 6.73 ps, flicker corner 9.74 kHz, output path 0.07 ps (schematic, an estimate from sensitivities and device noise). ``div2``'s latch is not in the output line (listed). ``make power-split CORNER=tt``: 8.37 mW, 3.96 of it in the duty buffers.
   * - V5
     - The route from the ring to ``div2`` (8 fF to ground and 4 fF between ``ck`` and ``ckb``) is carried only in ``ring.sp``, which a drawn block must not keep.
     - wrong load
     - Not done, with the ring's return to ``hopquad.toml``.
     - Listed.
