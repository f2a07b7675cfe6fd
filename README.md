# hopquad

hopquad is a quadrature transmit-clock PLL in IHP SG13G2 for the quarter-rate serializer of a 1.6 to 2.0 Gb/s serial-link transmitter. A 50 MHz reference, fed through 50 Ω, is multiplied by N = 16, 18 or 20 in a three-stage differential ring that runs at 800 to 1000 MHz in one of eight bands. A master-slave divide-by-2 gives differential I and Q clocks at 400, 450 or 500 MHz, and a TSPC divide-by-8/9/10 closes the loop. Between the loop filter and the ring sits a current-pumping V-I converter: segments switch in extra current where the ring's tuning curve flattens, and a band DAC multiplies that current by one gain per band, so the oscillator gain, as a fraction of frequency, is nearly the same in every band and at both temperature ends. A monitor reads the I/Q quadrature error by XOR averaging against an rppd ladder, and the control logic `hopquad_ctrl` starts the loop, searches the band, detects lock and runs the monitor.

Every analog block is a hand-written SPICE subcircuit on the kit's sg13_lv MOS, rppd and cap_cmim. The logic is synthesisable SystemVerilog, and a real-number SystemVerilog model of the analog blocks closes the loop around it. The ring is drawn (see Layout), but every transistor figure below is still from its schematic with estimated wire loads, because the extracted ring is not back in the loop yet.

```
ref_in ─50Ω─ refbuf ─ref─┐                           ┌─ div2 ─ i,ib,q,qb ─ iq_driver ─ out_i/ib/q/qb
                         pfd ─up,dn─ cp ─vctrl─ lpf   │    │  (one tap buffer on each phase)
             fb ─────────┘            │   │           │    └─ ti ─ divn (÷8/9/10) ─ fb
                                      │   wincomp ─ win_hi, win_lo ─▶ hopquad_ctrl ─ band, nsel, cp_en, preset, monitor code
                                vi ◀──┘               │
                                 └─ iin ─ ring: band_dac × (iin + ib_ring), delay cells, replica bias, duty buffers ─ ck,ckb
bias ─ ib_cp, ib_vi, ib_ring, ib_cmp, ib_mon                       monitor ◀─ ti, tib, tq, tqb
```

## Results

The transistor figures are from the schematic: transistor netlists with junction areas and the wire loads estimated from the floorplan of the drawn cell, no layout. The model figures are from the real-number model fitted at each corner to schematic block runs. Each table names its run. Most come from `signoff run signoff/hopquad.toml` in a clean clone (`bash .ci/run`) of commit 38a75f0, whose times the CPU table gives.

### Oscillator

From `osc` at each corner and both temperature ends, in the sign-off run of commit 38a75f0 (`bash .ci/run` in a clean clone, the same figures as the runs of 2d54886 and e4dee02; schematic with the floorplan's wire loads, the stacked bias references, the larger top band and the duty trim).

| Figure | Limit | tt -40 °C | tt 125 °C | ss -40 °C | ss 125 °C | ff -40 °C | ff 125 °C |
|---|---|---|---|---|---|---|---|
| Bands that oscillate and tune | 8 | 8 | 8 | 8 | 8 | 8 | 8 |
| Coverage of 800 to 1000 MHz (%) | 100 | 100 | 100 | 100 | 100 | 100 | 100 |
| Smallest tuning ratio | 1.3 | 1.401 | 1.366 | 1.396 | 1.343 | 1.397 | 1.380 |
| Smallest neighbour overlap (%) | 10 | 64.8 | 69.5 | 62.3 | 67.2 | 67.1 | 71.7 |
| Gain deviation in the window (%) | 25 (stretch) | 2.9 | 3.6 | 0.8 | 3.3 | 3.3 | 3.6 |
| K/f in the window (1/V) | 0.46 to 0.58 (plan) | 0.501 to 0.566 | 0.491 to 0.559 | 0.532 to 0.635 | 0.488 to 0.621 | 0.466 to 0.518 | 0.475 to 0.510 |
| K/f over the whole range (1/V) |  | 0.429 to 0.566 | 0.299 to 0.559 | 0.463 to 0.635 | 0.290 to 0.621 | 0.384 to 0.518 | 0.291 to 0.510 |
| Band 7's window top above 1000 MHz (%) | 4 (plan) | 40.8 | 29.4 | 15.6 | 8.9 | 68.2 | 50.6 |
| Band 0's window bottom below 800 MHz (%) | 4 (plan) | 26.0 | 23.2 | 42.6 | 37.4 | 6.6 | 7.4 |

Between -40 and 125 °C, at a fixed band and a fixed `vctrl` of 0.38, 0.50 and 0.62·vdd, each temperature end's point takes the band nearest 900 MHz at its own temperature. The frequency changes by -1.52, -1.43 and -1.26 % at tt on band 3 (the -40 °C point) and by -3.02, -2.88 and -2.66 % on band 4 (the 125 °C point), by -2.21, -2.33 and -2.29 % at ss on band 6 (both points), and by -2.68, -2.70 and -2.62 % at ff on band 1 and -4.07, -3.99 and -3.84 % on band 2, against the 6 % the plan allows (same run). In the same run one or two points of each sweep found their operating point only when run again alone under other solver options or another `xbias.pb` nodeset, and at most one point a sweep needed the 40 ns length to settle (see `doc/failures.md`). The tuning curves are in `doc/plots/tuning.png`, drawn from the same run by `python3 doc/plots/tuning.py build/signoff/hopquad/spec/osc/*/command.log`.

### Loop

The `loop` bench takes the specification's two-run form at every corner (see Benches). N is 18 at tt, 20 at ss and 16 at ff. In the settling run the behavioural ring follows the output current of the transistor V-I, read in a 0 V source between the V-I and the ring's band DAC, so `refbuf`, `pfd`, `cp`, `lpf`, `wincomp`, `bias` and `vi`, with the band DAC and the replica bias as the V-I's load, are all in that loop. The reference steps 100 ps early at the first pumped edge, so `fb` lags and must catch up. About 2.4 µs later, once the loop has settled, it steps 15 ps early again for the model comparison on a small step.

These figures come from the sign-off run of commit 38a75f0 (`bash .ci/run` in a clean clone, schematic and model). Its transistor figures are those of `signoff sim -j 2 signoff/hopquad.toml loop --corner tt|ss|ff` on commit 18d0b75, and its model rows take the pump's charge table.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Locked (both runs) | 1 | 1 | 1 | 1 | both |
| V-I current at the fitted lock point (µA) |  | 124.64 | 130.03 | 160.46 | settling |
| K/f at the fitted lock point, through the V-I (1/V) |  | 0.5888 | 0.5506 | 0.4622 | settling |
| Step measured at the first pumped edge (ps) | 100 ± 5 | 100.15 | 100.21 | 99.93 | settling |
| Static phase error, `fb` leading (ps) | 80 (stretch) | 43.34 | 60.71 | 30.04 | settling |
| Offset spread over the last 25 cycles (ps) | 5 | 0.72 | 1.08 | 0.81 | settling |
| Mean `fb` period (ns) | 20 ± 0.002 | 20.000031 | 20.000042 | 20.000030 | settling |
| Settling within 5 ps of the final offset (µs) |  | 0.86 | 0.90 | 1.04 | settling |
| `up` and `dn` widths in lock (ps) |  | 232.19, 179.70 | 321.56, 242.84 | 169.42, 131.44 | settling |
| Static phase error, the pump's part (ps) |  | +52.49 | +78.72 | +37.99 | settling |
| Static phase error, the PFD's part (ps) |  | -95.85 | -139.44 | -68.04 | settling |
| Small step measured from the settled offset (ps) | 15 ± 2 | 15.67 | 15.54 | 15.47 | settling |
| Settling-stage step limit (ps) |  | 400 | 400 | 400 | settling |
| `fb` edges in ten cycles | 10 | 10 | 10 | 10 | ten-cycle |
| Ring cycles in each `fb` cycle | N | 18 | 20 | 16 | ten-cycle |
| Preset trim from pump-off probes (mV) |  | -2.47 | -0.99 | -4.42 | ten-cycle |
| `fb` period of the last probe (ns) | 20 within 2e-5 | 20.000112 | 19.999834 | 19.999666 | ten-cycle |
| Start offset measured at the first pumped edge (ps) |  | -13.20 | -31.28 | 0.28 | ten-cycle |
| Correction printed over ten cycles from a 30 ps larger offset (ps) |  | -27.91 | -31.43 | -28.04 | ten-cycle |
| Pump-off drift over ten cycles that the probe predicts (ps) |  | +1.12 | -1.66 | -3.34 | ten-cycle |
| Net correction, the drift removed (ps) |  | -29.03 | -29.77 | -24.69 | ten-cycle |
| Error to the settled offset after ten cycles, the drift removed (ps) | within 2/3 of the start error | +1.11 | -0.34 | +5.62 | ten-cycle |
| C1 change over ten cycles (µV) | same sign as the error | +53.82 | +44.15 | +63.21 | ten-cycle |
| Reference spur (dBc) | -35 | -68.83 | -65.27 | -70.72 | ten-cycle |
| Supply power (mW) | 20 at tt | 8.11 | 8.06 | 7.42 | ten-cycle |
| Model against the settling run, 100 ps step (% of the step) | 20 | 7.77 | 12.26 | 8.12 | model |
| Model against the settling run, 15 ps step (% of the step) |  | 8.45 | 15.20 | 4.66 | model |
| Model's static phase error (ps) |  | -49.70 | -70.34 | -33.92 | model |
| Bench CPU minutes, under the sign-off run's load |  | 25.85 | 25.82 | 25.96 |  |

The ten-cycle run starts where its pump-off probes put the transistor `fb` period within 2e-5 of 20 ns, so the ring on its own drifts at most 0.4 ps a cycle. From the second probe on the trim steps by the gain that the probes show, and it fails after five. tt and ff took three probes and ss two. The drift that the last probe's period predicts over the ten cycles is taken off the printed correction, and what remains of the error to the settled offset must fall to two thirds of its start, with C1 moving the way that shrinks it. `make loop-drift CORNER=..` runs the same bench with the ten-cycle deck once more with `cp_en` held low, as a check outside CI. Its command (`python3 -m hopquad.loop --drift-run`), run directly on the same commit, drifted +1.08, -2.75 and -0.41 ps at tt, ss and ff, where the probe predicted +1.12, -1.66 and -3.34 ps. Single `fb` periods of the ff rerun scatter by up to 0.3 ps, because the reference's edges kick the ring at a phase of their own, so a one-period probe predicts the ten-cycle drift to about 3 ps. That is well inside the 20 ps that the two-thirds rule allows here, and the net corrections of -24.7 to -29.8 ps are the loop's own.

In lock `up` is wider than `dn` although `fb` leads. The settling run measures both pulses at mid supply over its lock window and splits the mean offset into two parts that add up to it. The pump's part is the width difference `up` - `dn` that the pump needs for zero net charge in a cycle (its switching charge and the mismatch of its currents and switches), +52.5 ps at tt, which alone would make `fb` lag. The PFD's part is the rest, the skew of the PFD's own paths from `ref` and `fb` to `up` and `dn`, which makes `up` come out 95.9 ps wider than the skew at its inputs: -95.9 ps at tt. So the static phase error comes from the PFD's paths, and the pump takes back about half of it. The split is taken at the PFD outputs' mid-supply crossings, so the pump's part also holds the switch drivers' thresholds.

The small step starts from the settled offset of each loop, and the two are compared on the change from that offset, because the 100 ps comparison already holds the static offsets (the model settles at -49.70 ps at tt against the settling run's -43.34 ps). `model_error_small_pct` is printed only. The locked row `model_agreement` is the 100 ps step.

Every loop run starts from the first good operating point of its deck as a nodeset and fails when its initial solution misses the `.ic` preset by more than 1 mV. Before that, a pump-off probe at ff lost its preset to ngspice's pseudo-transient start and the ten-cycle run could not start there (see `doc/failures.md`). In the sign-off run of commit 2d54886 the ff settling stage stopped at the 400 ps step limit and ran at 200 ps with the stacked bias references. Since the behavioural ring follows the V-I's current it runs through at 400 ps at every corner (sign-off run of 38a75f0), and why the earlier deck stopped is not known. The pump's switches deliver 1.3 to 1.4 times their DC current per unit of phase error near lock, so the pump copies run at 0.8 of `ib_cp`, and the model takes each cycle's charge from the pump's measured table of charge against skew (see Model). The loop's pump-off probes still trim the transistor presets (open: `oscillator_sweep_offset`).

The whole transistor loop (`make loop-whole CORNER=..`, every block on transistors, 2.5 µs from the trimmed preset with the same 100 ps step, run outside CI on the final circuits: tt on commit 71849ce, ss and ff on commit 986e4b1, whose circuits are the same) agrees with the two-run form:

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Locked (5 ps band over 25 cycles, period within 0.01 %) | 1 | 1 | 1 | 1 |
| Step measured at the first pumped edge (ps) | 100 ± 5 | 100.03 | 99.64 | 101.12 |
| Static phase error, `fb` leading (ps) | 80 (stretch) | 44.8 | 68.3 | 29.1 |
| Offset spread over the last 25 cycles (ps) | 5 | 2.01 | 0.52 | 0.91 |
| Settling within 5 ps of the final offset (µs) | | 1.40 | 0.60 | 1.08 |
| Reference spur over 20 cycles (dBc) | -35 | -74.4 | -71.3 | -82.3 |
| Supply power (mW) | 20 at tt | 8.11 | 8.06 | 7.42 |
| Time points | | 128,917 | 126,521 | 135,975 |
| CPU minutes of the bench, while it shared the machine with about 7 other runs | | 43.6 | 44.5 | 52.1 |

The duty trim adds about 1.3 mW. On the control-path circuits (commit 4c7d995) the same target at tt gave 41.78 ps, 1.56 ps of spread, 1.08 µs, -72.3 dBc and 6.78 mW.

An earlier run of the same target, with the preset taken from the oscillator sweep without the trim, did not settle within 2.5 µs at any corner (see `doc/failures.md`).

### Model

From `model` at each corner and temperature end (the sign-off run of commit 38a75f0, which reprints `signoff sim -j 2 signoff/hopquad.toml model --corner tt,ss,ff` on commit 545a581, model fitted to schematic block runs). Bandwidth and peaking are for N = 16, 18 and 20, with the band picked at that temperature end and with the band picked at the other end. Every row takes the pump from one table of its net charge a cycle against the ref-to-fb skew, measured at that temperature end with the divider's `fb` edge (see `model/README.md`). The pump gains are the table's slope over the DC up current.

| Figure | Limit | tt -40 °C | tt 125 °C | ss -40 °C | ss 125 °C | ff -40 °C | ff 125 °C |
|---|---|---|---|---|---|---|---|
| Bandwidth, N = 16, band picked here and at the other end (MHz) | 1.4 to 2.8 | 2.265, 2.265 | 2.482, 2.482 | 2.151, 2.151 | 2.464, 2.464 | 2.388, 2.388 | 2.388, 2.388 |
| Bandwidth, N = 18 (MHz) | 1.4 to 2.8 | 2.239, 2.239 | 2.457, 2.457 | 2.128, 2.128 | 2.408, 2.408 | 2.302, 2.302 | 2.358, 2.358 |
| Bandwidth, N = 20 (MHz) | 1.4 to 2.8 | 2.207, 2.243 | 2.430, 1.658 | 2.085, 2.186 | 2.311, 1.515 | 2.269, 2.294 | 2.382, 2.341 |
| Largest peaking (dB) | 1.5 | 0.860 | 0.993 | 0.795 | 0.940 | 0.964 | 0.903 |
| Calibrated for N = 16, 18 and 20 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| Pump gain at the zero-charge point |  | 1.344 | 1.401 | 1.331 | 1.404 | 1.366 | 1.361 |
| Pump gain at zero skew |  | 1.074 | 1.193 | 1.116 | 1.243 | 1.133 | 1.158 |
| Mean pump gain over 100 ps above the zero-charge point |  | 1.130 | 1.215 | 1.150 | 1.239 | 1.136 | 1.199 |
| Zero-charge skew, `fb` leading (ps) |  | 45.95 | 46.95 | 55.14 | 54.20 | 38.74 | 43.44 |
| K/f at the bandwidth points (1/V) |  | 0.528 to 0.539 | 0.375 to 0.550 | 0.551 to 0.575 | 0.365 to 0.590 | 0.497 to 0.518 | 0.507 to 0.510 |

The lowest bandwidth, 1.515 MHz, is N = 20 at ss and 125 °C on band 6, picked at -40 °C, where drift has carried `vctrl` to 0.752 V, above the window, and K/f there is 0.365/V. At tt the same case gives 1.658 MHz on band 4 at 0.768 V and 0.375/V. These are the lowest K/f values that a model point uses at 125 °C. At ff the band picked at -40 °C stays inside the window, and K/f at 125 °C is 0.507 to 0.510/V. The `osc` table's whole-range K/f at 125 °C (down to 0.299, 0.290 and 0.291/V at tt, ss and ff) is the lowest slope of any swept point over the whole control range, and no model point sits there. Each bandwidth run stays inside the pump's skew table, which the bench prints. At each corner's own temperature the temperature ramp from -40 to 125 °C and back holds lock for every N with no cycle slip (`drift_locked` = 1 at tt, and at ss and ff in their 125 and -40 °C points, largest phase error 48 to 131 ps against a 1 ns bound), and the stretch lock time from a 2 % frequency error is 2.80 to 2.88 µs at tt, 3.42 to 3.68 µs at ss (against 3 µs) and 2.22 to 2.24 µs at ff.

The gain at the zero-charge point sets the small-step bandwidth, and the mean over 100 ps is 12 to 17 % lower, so one gain cannot serve both the model rows and the 100 ps comparison. `make model-compare` runs the model with its table against the committed tt settling run of the `loop` bench (`tests/cases/loop/settling_tt.txt`, from `signoff sim signoff/hopquad.toml loop --corner tt` on commit 71849ce, schematic, whose circuits and bench match 2d54886) on commit 81e4b6e. On the 100 ps step the model is within 7.52 % of the step (`case_model_error_pct`), against 9.31 % with the earlier model's mean gain over the step in that run. From the same preset the model's 15 ps and 100 ps responses, each less an unstepped run and as a share of its own step, differ by up to 8.30 % (`case_step_shape_pct`), which is the pump's charge table at work. No transistor run on a small step has been compared yet.

### Jitter, quadrature and logic

Random jitter is an estimate from `.noise` at frozen states of the ring and the ring's impulse sensitivity, combined through the linear loop from 10 kHz to 25 MHz, because ngspice has no periodic noise analysis and its devices are silent in transient. The control path's noise is taken on the sensitivity-weighted sum of the ring's bias lines (`vbn`, `vbnf`, `vbp`), and the loop carries the pump's measured pulsed gain. The tt column comes from `signoff sim -j 1 signoff/hopquad.toml jitter --corner tt` on commit 63fa6c7 (schematic), with the V-I's tap string at four times its current. ss and ff were not run again, so their columns, and the second tt column, are the `jitter` bench of the sign-off run of commit 38a75f0 (`bash .ci/run` in a clean clone, schematic), whose kick transient releases the dividers' reset at 2 ns. In the run of e4dee02, without that release, the ss point stopped because `div2` started in a false state (see `doc/failures.md`).

| Figure | Limit | tt, 63fa6c7 | tt, 38a75f0 | ss, 38a75f0 | ff, 38a75f0 |
|---|---|---|---|---|---|
| Random jitter, estimate (ps rms) | 12 | 8.35 | 8.66 | 8.85 | 8.80 |
| of it: control path | | 6.73 | 7.14 | 7.51 | 7.04 |
| of it: ring devices | | 4.65 | 4.63 | 4.20 | 5.14 |
| of it: filter resistor | | 1.48 | 1.48 | 1.90 | 1.11 |
| of it: pump | | 0.69 | 0.69 | 0.84 | 0.54 |
| of it: dividers | | 0.10 | | | |
| of it: output path | | 0.07 | | | |
| of it: reference buffer | | 0.07 | | | |
| Ring flicker corner (kHz) | | 9.74 | 0.01 | | |
| Phase noise at 1 MHz (dBc/Hz, estimate) | | -94.4 | -94.0 | -92.5 | -95.2 |

The ring's flicker reaches the phase through the cycle mean of its sensitivity. At each frozen state the bench reads the noise current into `a`, into `ab` and into both together, and the cross term gives the correlation of the two sides' flicker. The correlated part moves both sides with the sign of the cross term, and the rest of each side counts as a source of its own, added in power. At tt this puts the flicker corner at 9.74 kHz (`ring_flicker_corner_khz`). The run of 38a75f0 took each cell's flicker as wholly correlated, so the two loads' flicker cancelled to a corner of 0.01 kHz, and the new run prints that form too (`ring_flicker_corner_signed_khz`, 0.01 kHz) along with both loads as wholly independent sources (`ring_flicker_corner_independent_khz`, 11.63 kHz). The ring's share moves only from 4.63 to 4.65 ps, because the corner sits at the band's lower edge, where the loop's high-pass takes most of it.

The output path adds 208 fs rms to each output edge: 144 fs from the duty buffers with their trim, and 127 and 82 fs from the two inverters of `iq_driver` to `out_i` (`edge_output_fs`). The duty buffers are taken as one stage in the frozen ring, with `a` swept against `ab` about their common level, every other ring node and bias line held, and the trim's averages at mid supply, so the noise at `ck` comes from both buffers, their trim pairs and the averaging resistors. Each `iq_driver` inverter is taken on its own, as the divider's are, and every slope comes from the reference copy of the kick transient, which now drives `iq_driver` with 42 fF on each output. This noise comes after the loop, so it reaches the output unfiltered, as white timing noise on each edge at the output rate, and gives 0.07 ps in the band. `div2`'s master latch is not in the line, because a clocked stage has no DC switching point for this method. Only its tap buffers are counted, in the divider line.

The control share splits by block as below, in ps of each corner's control share, with the share of its variance.

| Block | tt, 63fa6c7 | ss, 38a75f0 | ff, 38a75f0 |
|---|---|---|---|
| V-I | 4.87 (52 %) | 6.15 (67 %) | 4.99 (50 %) |
| Replica and tuning diodes | 3.45 (26 %) | 2.93 (15 %) | 3.90 (31 %) |
| Band DAC `iin` side | 2.93 (19 %) | 3.00 (16 %) | 2.84 (16 %) |
| Bias core | 0.83 (1.5 %) | 0.86 (1 %) | 0.89 (2 %) |
| `ib_ring` filter and output | 0.51 (0.6 %) | 0.32 (0.2 %) | 0.62 (0.8 %) |
| Band DAC fixed side | 0.42 (0.4 %) | 0.29 (0.1 %) | 0.51 (0.5 %) |

The same share splits by source class and, for the resistors, by name (tt, commit 63fa6c7). The bench prints every named resistor group and any other resistor above 2 % of the control share.

| Source | ps | Share of the variance |
|---|---|---|
| MOS devices | 6.25 | 86.2 % |
| rppd resistors | 2.50 | 13.8 % |
| of them: V-I bias filter (`xvi.xrf`) | 1.47 | 4.8 % |
| of them: V-I tap string (`xvi.xrt0` to `xrt6`) | 1.36 | 4.1 % |
| of them: `vbnf` filter (`xring.xbias.xrf`) | 1.20 | 3.2 % |
| of them: V-I step widths (`xvi.xrd0` to `xrd5`) | 0.71 | 1.1 % |
| of them: `ib_ring` filter (`xbias.xrfr`) | 0.49 | 0.5 % |
| of them: V-I tail cascode bias (`xvi.xrk`) | 0.03 | 0.0 % |
| MIM series and plain resistors | 0.05 | 0.0 % |

The tap string sets the vdd-ratio thresholds of the V-I's pumping segments. Each of its resistors is now four of its former self in parallel (`m=4`), so every ratio stays exact and the string's thermal noise falls to a quarter in power, for 15 µA more from the supply (about 18 µW at tt). The V-I bench at tt (`SIGNOFF_CORNER=tt python3 -m hopquad.vi_bench`, the tt step of `make vi`, schematic) before the change (commit d675927) and after it (commit c7830b6) gives the same curve: over 0.25 to 0.95 V of `vctrl` in 10 mV steps `iout` moved by at most 0.39 nA (0.0003 %) at 125 °C and 0.12 nA at -40 °C, and band 3's K/f range moved by at most 0.0004/V.

The largest single devices at tt are the V-I sum mirrors `XMPS` and `XMPO` (2.11 and 2.07 ps), the DAC's `iin` diode `XP1` (2.03) and the replica diode `XN1` (2.01). On the circuits before the control-path change the same bench gave 25.6 ps at tt, 14.3 ps of the control share from the band DAC's fixed side. `doc/plots/phase_noise.png` is drawn from the tt run of commit 63fa6c7 (`python3 doc/plots/phase_noise.py build/signoff/jitter_tt/spec/jitter/tt/phase_noise.txt doc/plots/phase_noise.png`, with matplotlib, where that run was given `--out build/signoff/jitter_tt`).

The `iq` row runs 16 mismatch samples at each corner, with mismatch in every device, and judges quadrature as the serializer sees it: the spacings of the rising edges of `out_i`, `out_q`, `out_ib` and `out_qb` at the switching point of an `sg13g2_inv_8` (input tied to output, in the same sample), averaged over one whole feedback cycle from 8 ns, worst of N = 16, 18 and 20. The bench also prints the differential figure of earlier runs, the duty of each output, and the split of the four spacing errors into the alternating term (the `ck` duty error, which `div2` turns into I against Q) and the rest (each phase's own delay). `make iq-summary OUT=..` prints the worst figures and the spread of both terms over a run's samples. With the duty trim in the duty buffers, `signoff sim signoff/hopquad.toml iq --corner tt,ss,ff` on commit 71849ce (schematic) met the row in all 48 samples: worst 2.01° at tt, 2.45° at ss and 1.70° at ff, all sample 5, against 4.23°, 4.96° and 4.41° before the trim. Over each corner's samples the alternating term was 0.04 ± 0.55°, 0.00 ± 0.67° and 0.07 ± 0.48°, the largest rest term 0.48 ± 0.31°, 0.64 ± 0.39° and 0.34 ± 0.23°, and `ck` duty 50.10 ± 0.31 %, 51.19 ± 0.46 % and 49.72 ± 0.28 % at tt, ss and ff. The ss duty mean reads 51.2 % at half the supply while its alternating term averages 0.00°, because the trim balances the averages of the two clocks and the slow ss edges move the half-supply crossing. The rest term, from `iq_driver` and `div2`, is now the larger part at ss (up to 1.70°). Before the trim, in runs of commit e1d7d5c at tt and ss, 5 of 32 samples were over 3° (tt 14 and 6, ss 14, 6 and 5), with the alternating term the largest part in each, and ss sample 5 read 1.88° on the differential figure and 3.81° at the serializer's edges. With the duty buffers' cross pair narrowed to 0.35 of their first inverter (since taken back, see Layout), `signoff sim -j 4 signoff/hopquad.toml iq --corner tt,ss,ff` on commit 853e002 (schematic) met the row in all 48 samples again: worst 1.78° at tt, 2.25° at ss and 1.42° at ff, 50.3 CPU minutes in all. Without mismatch the error is at most 0.07° at tt, 0.13° at ss and 0.12° at ff, and `ck` duty is 49.9 to 50.1 %, 50.7 to 51.5 % and 49.6 to 49.7 % (`make iq-nominal` on commit 4eed480, the circuits of e4dee02).

The `logic` bench runs 26 cases with no failure and no unknown output bit after reset (`failures` = 0, `cases` = 26, `reset_unknowns` = 0; `make logic` on commit c70cc03, and again with the pump's charge table on the merge of both changes). The testbench runs three times: 24 cases on `model/nominal.params`, the fixed-lag case again on `model/low_supply.params`, and the band 7 hysteresis case on `model/ss_125.params`. That file is the parameter file that the `model` bench wrote at ss and 125 °C in `signoff sim signoff/hopquad.toml model --corner ss` on commit 545a581, with the pump's charge table, copied unchanged, and the circuits have not changed since. The fixed-lag case puts the target 0.85 % below band 1 at `vmid`, so that band 0 locks above its window at 1.2 and 1.14 V and the last search try clears bit 0; with the bypass on `preset` the band freezes on 0, and with the logic's own `fast` flip-flop the read steps to band 1 and locks inside the window. The planted logic fault, a feedback count sampled on the rising edge of `clk_ref`, fails 2 checks of the case with `fb` aligned to `ref` (`logic_failures` = 2 against 0 without it). That figure comes from `signoff sim signoff/hopquad.toml logic --corner tt` on a copy of commit c70cc03 with the fault's patch applied, because `signoff run --only faults` first runs every bench of the configuration clean.

### Supply power by block

`make power-split CORNER=tt` runs `benches/power_split.sp`, a copy of the top level in which every block takes its supply through its own 0 V source, and the ring takes four: band DAC, replica bias, delay cells, and duty buffers with their trim. `tests/test_power.py` fails when the copy differs from `circuits/hopquad.sp` or `circuits/ring.sp`. The pump is off and `preset` holds `vctrl` at `vmid` on band 4 with N = 18, the dividers are released at 2 ns, and a 50 MHz reference drives `ref_in` through 50 Ω. Each current is averaged from 100 to 160 ns, and the run fails when the blocks do not add up to the supply within 0.1 %. On commit 63fa6c7 at tt (schematic, about 7 CPU minutes) the ring ran at 936.9 MHz and `fb` at 52.05 MHz, about 4 % above the lock point, so the switching blocks read a few percent high.

| Block | Power (mW) | Share (%) |
|---|---|---|
| Duty buffers with their trim | 3.956 | 47.2 |
| Delay cells | 2.033 | 24.3 |
| Replica bias | 0.692 | 8.3 |
| Band DAC | 0.524 | 6.3 |
| `vi` | 0.349 | 4.2 |
| `bias` | 0.187 | 2.2 |
| `div2` | 0.184 | 2.2 |
| `wincomp` | 0.110 | 1.3 |
| `cp` | 0.100 | 1.2 |
| `iq_driver` | 0.083 | 1.0 |
| `monitor` | 0.077 | 0.9 |
| `divn` | 0.063 | 0.8 |
| `pfd` | 0.013 | 0.2 |
| `refbuf` | 0.002 | 0.0 |
| Total | 8.372 | 100 |

### Supply ripple

The ring, the band DAC, the replica and the V-I with its vdd-ratio taps run from the supply, and the loop passes supply-induced phase near its bandwidth. The specification sets no row for it, so these are plan figures with no limit. `make ripple CORNER=tt` (outside CI) holds `vctrl` at the lock point of N = 18 (band 4), runs a frozen-state `.ac` from the supply to the ring's bias lines, combines it with the ring's measured gain to each line and to its own supply, and takes the ring's phase for 20 mV peak at 1 MHz through the loop's error transfer. `make ripple-check CORNER=tt` also runs the ring with a sine on its rail at 1 and 10 MHz as a check of the method. Schematic, tt, 27 °C:

| Figure | Circuits of commit 1a6fbb3, before the control-path change | Circuits of commit 83a263c |
|---|---|---|
| Pushing at DC (MHz per 100 mV) | 57.8 | 57.3 |
| Pushing at 100 kHz (MHz per 100 mV) | 34.4 | 11.3 |
| Pushing at 1 MHz (MHz per 100 mV) | 17.5 | 10.8 |
| Pushing at 10 MHz (MHz per 100 mV) | 42.9 | 33.0 |
| Peak phase at the ring for 20 mV at 1 MHz (ps) | 441 | 268.5 (0.48 UI at 1.8 Gb/s) |

The fixed share's 1.04 MΩ and 20 pF filter takes the bias out above a few kHz, so at 1 MHz what is left comes from the ring's own parts (cells and direct +14.8, the replica's tracking +11.4, the band DAC +1.4) against the V-I and its taps (-16.7 MHz per 100 mV). The DC figure is unchanged, because at DC the bias follows the supply as before (design review B4). The remedy the plan names, a regulated rail for the ring, band DAC, replica, V-I and bias references, is not built (design review J4).

### Blocks

From the block testbenches (`make bench-<block> CORNER=<corner>`, schematic). The `cp` rows come from runs on commit 1398e24, where the pump copies run at 0.8 of `ib_cp`, and the last bias change left `ib_cp` unchanged. The `pfd`, `div2`, `wincomp`, `monitor` and `divn` rows come from runs on commit 986e4b1, on the final circuits.

| Figure | tt | ss | ff |
|---|---|---|---|
| `cp` up/down mismatch over `vctrl` 0.25 V to vdd - 0.25 V (%) | 0.46 | 0.60 | 0.48 |
| `cp` current at mid-range (µA) | 14.5 | 12.3 | 17.2 |
| `cp` charge offset at zero phase error, `vctrl` at vdd/2 (ps) | +22.2 | +36.7 | +17.5 |
| `cp` smallest gain between 5 ps steps from -60 to +60 ps (× DC current) | 1.020 | 1.040 | 0.978 |
| `cp` gain at the zero-charge point (× DC current) | 1.31 | 1.45 | 1.29 |
| `pfd` shortest pulse in the sweep (ps) | 147 | 196 | 110 |
| `div2` duty of `i` and `out_i` (%) | 49.78, 50.01 | 49.84, 50.23 | 50.12, 50.41 |
| `div2` I/Q error at the outputs, 50 % clocks (°) | 0.004 | 0.007 | 0.003 |
| `wincomp` hysteresis, hi and lo (mV) | 12.2, 14.0 | 12.8, 15.1 | 11.5, 11.2 |
| `monitor` largest reading error, skews -6 to +6° (°) | 0.14 | 0.39 | 0.39 |
| `divn` upset states that fail to return within one count | 0 of 69 | 0 of 69 | 0 of 69 |

The pump has no dead zone at any corner: its net charge rises through zero in every 5 ps step, although the shortest reset pulse is 110 ps at ff.

The `cp` gain row above comes from the block testbench at 27 °C. The `model` bench measures the pump's net charge against skew with the divider's `fb` edge at each temperature end, and the model takes every row from that table (see Model). Its gain at the zero-charge point is 1.344 at -40 °C and 1.401 at 125 °C at tt, 1.331 and 1.404 at ss, and 1.366 and 1.361 at ff, in times the DC up current. The mean gain over 100 ps above that point is lower, 1.130 and 1.215 at tt, 1.150 and 1.239 at ss, and 1.136 and 1.199 at ff, because the gain falls toward the DC current once one pulse clearly outlasts the other (same runs as the Model table).

The `bias` testbench (`make bench-bias CORNER=..`, or `python3 -m hopquad.blockbench bias --corner .. --temp ..` for the other temperature end) compares the operating point at full supply with a power-up from zero supply in 1 µs. At tt, ss and ff, each at -40 and 125 °C, every output current ends within 0.04 % of its operating point, so the core starts into the same state. The filtered `ib_ring` comes within 1 % of its final value 11.9 to 15.7 µs after the ramp starts at tt and ff, and 17.5 to 18.8 µs at ss. The logic holds the preset for 1536 reference cycles (30.7 µs) after `rst_n`, so `rst_n` can be released with the supply.

## Running it

You need the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45 with OSDI, Icarus Verilog 13, KLayout 0.30 (with the kit's KLayout folder for its PCells), Python 3 with numpy 2 and pytest, and the `signoff` command. `signoff` is the project's sign-off tool and is not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the open list in `signoff/pending`. On its first run `make` builds a virtual environment in `build/venv` with pytest and numpy 2, and puts it first on `PATH` for every target and bench, so an externally managed system Python serves as well. The plot scripts in `doc/plots/` need matplotlib, which CI does not install.

| Command | What it does |
|---|---|
| `make` | Runs the `loop` bench at the typical corner (`signoff sim signoff/hopquad.toml loop --corner tt`) and prints its figures. It takes about 25 CPU minutes. |
| `make check` | Runs the unit tests and `make layout`, then `signoff run` whole on each configuration in `signoff/`, side by side, and prints the open items. This is what `.ci/run` calls, after it installs make, patch and the Python venv module. |

Other targets: `make layout` (the ring's GDS and the schematic that LVS reads, which `make check` builds first), `make layout-plot`, `make osc` (`osc` at tt), `make osc-corners`, `make loop-whole CORNER=tt|ss|ff` (the whole transistor loop, about 45 CPU minutes), `make loop-drift CORNER=..` (the `loop` bench with a pump-off rerun of its ten-cycle deck, about 30 CPU minutes), `make model CORNER=.. TEMP=..`, `make model-nominal` (rewrites `model/nominal.params` after a circuit change), `make iq-table` (rewrites `benches/iq_points.txt` after a change to the ring, the V-I or the bias), `make ripple CORNER=..` and `make ripple-check CORNER=..`, `make jitter` and `make jitter-corners`, `make iq`, `make logic`, `make logic-synth`, `make logic-netlist`, `make logic-edits`, `make vi`, `make bench-<block> CORNER=..`, `make behavioural`, `make linear`, `make ring-wiring` (the drawn ring's extracted wiring by node), `make ring-split` (the extracted ring against its schematic, split by convention and wiring), `make duty-trim CORNER=..` (the duty trim's loop gain), `make duty-start` (the extracted ring in band 7 at 125 °C at ss, tt and ff, from each rail of the duty averages, from mid supply and against the ring) and `make power-split CORNER=..`.

Every bench runs at a corner of any name that a configuration adds, with the process, supply, temperature and passive corners that signoff exports for it. Run by hand, a bench takes `SIGNOFF_CORNER` (tt by default) from the table of tt, ss and ff, and `SIGNOFF_VDD` or `SIGNOFF_TEMP` moves one of those. Any other name needs `SIGNOFF_PROCESS`, `SIGNOFF_VDD` and `SIGNOFF_TEMP` as well, for example `SIGNOFF_CORNER=sf_hot SIGNOFF_PROCESS=sf SIGNOFF_VDD=1.14 SIGNOFF_TEMP=125 python3 -m hopquad.osc`, and without them the bench stops and names the missing ones. At `sf_hot` (sf, 1.14 V, 125 °C), `make crossing` ran `osc`, `iq`, `model` and `loop` through with every row met, and `jitter` also ran through once its decks retried failed operating points, with 9.02 ps of random jitter (`make crossing BENCH=jitter CROSSING=sf_hot` on commit 4eda02e, schematic).

### CPU time

Minutes a point, from the sign-off run of commit 554eb8d (`bash .ci/run` in a clean clone with an empty HOME): the time from each point's start to its last log line. `make check` gives hopquad seven cores and the ring one, so no more points run than there are cores. The hopquad run took 55 minutes (50 of them its benches) and 347 core-minutes. In that run the ss `loop` point failed its ten-cycle correction on the narrowed cross pair of the duty buffers, since taken back (see Layout), and the `ringosc` point at ss and -40 °C spent over 37 minutes in one retry of a rail start in ngspice's transient start, so the run was stopped before the ring's configuration ended. The rail starts now cut that start to 2 ns, and the same point then ran in 13 minutes alone. `make check` within 60 minutes is therefore not yet shown (open: `ci_time_budget`).

| Bench | Points | Minutes a point, wall on one core under the run's load | Core-minutes in all |
|---|---|---|---|
| `loop` | 3 | 22.0 to 27.9 | 73 |
| `model` | 9 | 10.8 to 17.9 | 122 |
| `jitter` | 3 | 16.0 to 17.2 | 50 |
| `osc` | 6 | 6.1 to 9.1 | 42 |
| `iq` | 48 | 0.9 to 1.9 | 59 |
| `logic` | 1 | 1.4 | 1 |
| `ringosc` (signoff/ring.toml, extracted ring, fingers merged) | 6 | 4 to 5 at tt and at ss and 125 °C; ss and -40 °C stopped after 37 minutes in the run, 13 alone with the cut transient start | about 40 to 60 expected |
| `loop-whole` (not in CI) | 1 | 43.6, 44.5 and 52.1 CPU minutes at tt, ss and ff on earlier circuits, beside other runs | |

## Layout

The ring cell, with its band DAC, replica bias, three delay cells, two duty buffers and the duty averages, is drawn in KLayout from the kit's PCells. `make layout` runs `layout/ring.py`, which places the blocks drawn by `layout/band_dac.py`, `layout/replica_bias.py`, `layout/delay_cell.py` and `layout/duty_buffer.py` and draws every wire, via and port label of the top. It writes `build/gds/ring.gds` and `build/lvs/ring.sp`, the ring's schematic without its estimated wire loads, which LVS compares with the layout. `make layout-plot` redraws `doc/plots/ring_layout.png` from the GDS.

The cell is 438.46 by 153.84 µm (67,453 µm², `ring.area_um2` of the LVS check). The band DAC (160.4 by 149.3 µm, its tuning legs and the `iin` diode on one 4.56 µm by 1 µm PMOS finger, each leg spread over all seven rows around the diode) and the replica bias (149.2 by 119.4 µm, its size set by the four 58 µm filter MIMs over the 2000 µm rppd meander) stand at the left. The three delay cells (40 by 29.84 µm each, the input pair common-centroid with dummies, the drain buses 1.5 µm from vdd) stand in rows at the right: cell 2 in the bottom row, cells 3 and 1 above it sharing its vdd, with cell 3 mirrored so that the crossed stage turns inside the cells. The two duty buffers (30 by 43.4 µm, mirrored so that their inputs face, every matched pair and mirror common-centroid with dummies) sit above cells 3 and 1 with the duty RC beside them. Every stage wire is 30 to 48 µm long, true and complement tracks run 2.8 µm or more apart, the blocks wire on Metal1 to Metal3, the top routes on Metal4 and Metal5, and both supplies run on wide Metal4 joined by Metal5 straps.

`signoff run signoff/ring.toml` finds no DRC error in the kit's deck and an LVS match (10 ports), and its `layout_uncrossed` fault, which draws the last stage uncrossed, fails LVS. `make ring-wiring` prints each node's extracted wiring, which `circuits/ring.sp` compares with the estimate it carries: 31.8 to 33.5 fF on `b` and `c` and 44.9 and 46.3 fF on `a` and `ab`, which also climb about 35 µm to both duty buffers' inputs. Metal4 trim fingers on `b` and `c` brought the six within 8.7 %, but cost 4 % of the ring's speed, so they were taken out and the spread stays open (`ring_layout`).

Every bench that reads `$SIGNOFF_NETLIST` merges MOS fingers that are equal in every node and parameter into one instance with `m`, drain and source in one order with their areas (`hopquad/netlist.py`), so the extracted ring's 1298 fingers run as 313 devices with every node's junction area unchanged. `make ring-split` compares the extracted ring with its schematic at band 4, mid supply, tt and 27 °C, and splits the difference into the model's finger convention (each finger gets a whole device's outer fringe and the post-layout length) and the wiring. On commit 18394ff the schematic runs at 933.18 MHz, the schematic written finger by finger at `pre_layout=0` with its estimated wiring at 985.67 MHz and the merged extraction at 903.37 MHz: the convention makes the ring 5.63 % faster and the wiring 8.82 % slower, -3.19 % in all. On the one-row floorplan before it the wiring cost 15.47 % and the extraction ran at 841.35 MHz.

The `ringosc` bench of that configuration runs the extracted ring alone, through the schematic V-I, bias and `div2`, at each band's two ends (0.25 V and vdd - 0.25 V) and starts band 7 at vdd - 0.25 V once from each rail of the duty averages. It reads the ring's frequency on `ck` and counts the ring's own cycles on `a` - `ab` beside it, and fails when the two differ by more than one cycle. From `signoff sim -j 6 signoff/ring.toml ringosc --corner tt,ss,ff` on commit 18394ff, whose duty buffers had the narrowed cross pair (extracted, fingers merged, about 5 to 13 CPU minutes a point):

| Corner and temperature | Band 0 | Band 7 | Coverage of 800 to 1000 MHz | Rail starts |
|---|---|---|---|---|
| tt, -40 °C | 514.7 to 750.6 MHz | 1069.8 to 1493.1 MHz | 100 % | `ck` follows from both |
| tt, 125 °C | 523.6 to 747.8 MHz | 964.9 to 1317.1 MHz | 100 % | from `ckavg` at 0, `ck` stops by 28 ns (ring 1314 MHz) |
| ss, -40 °C | 401.4 to 584.5 MHz | 875.5 to 1207.5 MHz | 100 % | `ck` follows from `ckavg` at 0; from `ckavg` at vdd it runs at a third of the ring (401.5 against 1205.3 MHz) |
| ss, 125 °C | | band 7 at 0.89 V: ring 1085 MHz, `ck` stops | none | `ck` stops |
| ff, -40 °C | 649.0 to 942.4 MHz | 1284.7 to 1793.5 MHz | 100 % | `ck` follows from both |
| ff, 125 °C | | band 7 at 1.01 V: ring 1548 MHz, `ck` skips cycles | none | `ck` skips cycles |

The ss and -40 °C rail start from `ckavg` at vdd took ngspice's transient start at each rung of the retry ladder, and its default 10 µs of an oscillating ring ran for over 30 CPU minutes a try, so the rail starts now cut that start to 2 ns, which the ladder rejects at once (`signoff sim -j 1 --at temp=-40 signoff/ring.toml ringosc --corner ss` on the next commit found the point at the fourth rung in 13 minutes). So at 125 °C the extracted duty buffers stop following the ring at the top of band 7, 1085 MHz at ss, and at ss and -40 °C a start from one rail still gives a third of the ring, while the schematic buffers follow up to 1611 MHz at ff and 125 °C in `osc`. That limit and band 7's margin over 1000 MHz at ss hold the extracted ring out of `signoff/hopquad.toml` for now (open: `ring:spec:ring_coverage`, `ring_layout`). A cross pair narrowed to 0.35 of the first inverter, half its width, was tried. On the one-row floorplan (the circuits of commit 6d0ddb9, extracted) `make duty-start` ran band 7 at ss and 125 °C at 0.85 and 0.89 V, where the ring ran at 1010.0 to 1018.2 MHz, and `ck` followed from each rail of the averages and from mid supply, where the cross pair of twice the width held it at 336.5 to 339.4 MHz. On the stacked floorplan the same points run the ring at 1075.7 to 1085.4 MHz, and `make duty-start` on commit 044b3b5 reads no `ck` cycle from 40 to 60 ns at any of its points at ss, tt (1282 to 1314 MHz) and ff (1486 to 1549 MHz). There `left` and `right` swing 0.08 V, `mid` rises until the pull-up copy leaves saturation, and `ckavg` and `ckbavg` rise together, so the trim sees no difference to correct (see `doc/failures.md`). A larger pull-down copy with a smaller output stage followed from the rails but fell into the one-third state when started against the ring, and a shorter mirror took the trim's loop gain at ss below 2, so neither went in. The narrowed pair itself was taken back: with it the `loop` bench's ten-cycle run at ss stopped correcting (+1.32 ps against -29.76 ps with the pair as drawn, `signoff sim signoff/hopquad.toml loop --corner ss`, schematic), although its `ck` counted the ring's cycles exactly, so the ss and -40 °C result above and the table's 125 °C rows are from the narrowed pair, and the one-third state is open again on the drawn buffers (`ring:spec:ring_coverage`).

## Blocks

Each block is one subcircuit in `circuits/`, with the reason for each size beside the device. `circuits/hopquad.sp` connects them and holds 21.6 pF of MIM supply decoupling. Bias outputs `ib_*` are NMOS drains that sink current, and each block receives its bias on a diode-connected PMOS.

| Block | Ports | Function |
|---|---|---|
| `refbuf` | `ref_in ref vdd vss` | Squares the 50 MHz reference into CMOS. |
| `pfd` | `ref fb up upb dn dnb vdd vss` | Tri-state PFD with its own flip-flops and a gate-delay reset. The complement outputs are skewed so one pump switch of each pair is always on. |
| `cp` | `up upb dn dnb en preset vmid ibias vctrl vdd vss` | Current-steering pump at 0.8 of `ib_cp` (14.4 µA DC, about 18 µA per unit of phase error near lock) with a unity-gain dummy branch, a replica that sets the down current, a preset gate to `vmid`, and an enable. |
| `lpf` | `vctrl vss` | 19 kΩ rppd in series with 50 pF, and 2.0 pF in parallel, of cap_cmim. |
| `vi` | `vctrl ibias iout vdd vss` | V-I converter: PMOS and NMOS input pairs and pumping segments at 0.16 to 0.77·vdd, 0.12·vdd apart, each a degenerated pair against its own vdd-ratio tap, so the input thresholds cancel. Its bias mirrors take their gates through a 520 kΩ and 3.75 pF filter. |
| `ring` | `iin ibias band2 band1 band0 fast ck ckb vdd vss` | `band_dac` (eight one-hot legs with gains of 0.761 to 1.884 in steps of about 16 %, and 2.35 for band 7, selected on their gates; the tuning share from `iin` and the fixed share from `ibias` each have their own diode, and the fixed line `vbnf` sits behind a filter that `fast` bypasses), `replica_bias`, three symmetric-load `delay_cell`s and two cross-coupled `duty_buffer`s sized for mismatch. A trim pair in each duty buffer compares RC averages of `ck` and `ckb` (5 kΩ and about 0.7 pF), which takes the duty error of `ck` down by a loop gain of 2.1 to 2.8 (`make duty-trim`), so about a third to a half of a raw duty error remains. The wire loads come from the floorplan of the drawn cell, which `ring.sp` states. |
| `div2` | `ck ckb rstb i ib q qb ti tib tq tqb vdd vss` | Master-slave C2MOS divide-by-2, with one identical tap buffer on each phase. |
| `iq_driver` | `i ib q qb out_i out_ib out_q out_qb vdd vss` | Four matched inverter chains into the serializer inputs. |
| `divn` | `clk nsel1 nsel0 rstb fb vdd vss` | TSPC Johnson counter dividing by 8, 9 or 10 (`nsel` 00, 01, 10; 11 gives 10). It leaves every illegal state within one count. |
| `bias` | `ib_cp ib_vi ib_ring ib_cmp ib_mon vdd vss` | Constant-gm core with start-up, and a vdd/R reference that forces 0.285·vdd across a 19 kΩ rppd matched to the filter resistor. `ib_cp` (18 µA) is that vdd/R current, so Icp·R tracks. `ib_vi` (20 µA) is 15 µA of vdd/R and 5 µA of the core, and `ib_ring` (32.5 µA) is 37.5 µA of vdd/R less 5 µA of the core, so the core share turns the ring's tuning curve with temperature. The `ib_ring` mirror gate is filtered by 520 kΩ and 3.75 pF. `ib_cmp` and `ib_mon` (10 µA) are core currents. Each NMOS reference is a diode under a cascode diode of its outputs' size, and each output cascode takes its own reference's gate, so every copy holds within 0.3 % from -40 to 125 °C. |
| `wincomp` | `vctrl ibias vmid hi lo vdd vss` | Two comparators with 11 to 15 mV of hysteresis against an rppd ladder at 0.38 and 0.62·vdd. `vmid` is the 0.50·vdd tap. |
| `monitor` | `i ib q qb clk swap code5..code0 cmp ibias vdd vss` | Mirrored XOR and XNOR, RC averages, a StrongARM comparator, and two mirrored rppd ladders from 82° (code 0) to 97.75° (code 63). With `swap` low, `cmp` is 1 when the XOR average is above the ladder; `swap` inverts that. |


The top level adds `band2..0`, `nsel1..0`, `cp_en`, `preset`, `div_rstb`, `mon_clk`, `mon_swap` and `mon_code5..0` as inputs from the logic, and `ref`, `fb`, `win_hi`, `win_lo` and `mon_cmp` as outputs to it.

## Control logic

`rtl/hopquad_ctrl.sv` runs on `clk_ref` (50 MHz) with an active-low asynchronous reset, and counts `fb` in its own clock domain. After reset it holds `div_rstb` low, `preset` high and `cp_en` low for 1536 reference cycles, which covers the bias's settling after power-up, and holds `fast` high (the ring's fixed-share filter bypassed) in start-up, the search and for 24 cycles after every band change, then searches the band by a binary search of 128-cycle counts of `fb`, closes the loop and reads the window comparator every 256 cycles. A window step back to the band it came from ends the search there and sets `drift`. When `win_hi` persists at band 7, or `win_lo` at band 0, the loop settles for another 256 cycles and the logic takes one 32-cycle count with the loop closed. An exact count goes on to lock with `drift` set, and any other count, or a window that misses before lock, ends in `error` with `cp_en` low and `preset` high. The count decides because a lock point inside the comparator's hysteresis keeps the flag that the loop's overshoot set when it closed from `vmid`. Lock is declared after four consecutive 32-cycle counts of exactly 32, sampled on the falling edge of `clk_ref`. After lock the count differences add up, and loss of lock is declared when the sum reaches ±2. A watchdog in the `fb` domain sets a sticky reference-lost bit and drops `lock` once it has counted 8 `fb` cycles in which its two-flop synchroniser and change detector have seen no reference edge. Those three flops come before the count, so `lock` falls on the eleventh `fb` edge after the one that meets the last reference edge, not the eighth. With the reference away the pump only pulls `vctrl` down, so `fb` slows and those eleven cycles last longer than eleven reference periods. No requirement sets this latency, and no bench reads it as a time. A write to CTRL that changes `nsel` restarts the sequence. Writes in the first two reference cycles after `rst_n` rises are ignored, because the register block sits behind a two-flop reset synchroniser.

Every output to the analog blocks (`band`, `fast`, `nsel`, `cp_en`, `preset`, `div_rstb`, `mon_code`, `mon_swap` and `mon_clk`) comes from a flip-flop. `cp_en`, `preset`, `div_rstb` and `error` are loaded from the sequencer's next state, so they change on the same reference edge as the state and no gate decode of the state reaches `divn`, the pump or the preset switch.

The monitor reading runs on request: a 6-bit SAR on the ladder code in two passes, `mon_swap` low and then high. `mon_cmp` is 1 when the XOR average is above the ladder with `mon_swap` low, and the logic inverts the swapped pass. Code 0 is 82° and each code 0.25°, and the reading is the mean of the two codes.

| Address | Register | Bits |
|---|---|---|
| 0 | CTRL | nsel [1:0] (reset 01), start [2] (reads 0), manual [3], manual band [6:4], clear [7] (reads 0) |
| 1 | STATUS | lock [0] (the `lock` output), loss of lock [1], reference lost [2] (held, and high while the reference is away), drift [3], error [4], busy [5] |
| 2 | BAND | band [2:0] |
| 3 | MONITOR | signed error in 0.125° steps [6:0], valid [7]; a write starts a reading |
| 4 | ID | 0x51 |

`make logic` runs its self-checking testbench around the model in Icarus Verilog (`python3 -m hopquad.logic --case NAME` runs one case), and `make logic-synth` maps it onto the kit's typical standard cells through Yosys (920 cells, 16,300 µm² in a run of `make logic-netlist` on commit c70cc03). The kit's OpenROAD flow has not been run on it yet.

`make logic-netlist` maps the RTL again and checks the netlist (`hopquad/netcheck.py`, with the cells' functions from the kit's Liberty file). It passes on commit c70cc03 with these rules.

| Rule | What it reads on the netlist |
|---|---|
| Analog outputs | Each bit of the analog outputs above is the output of a flip-flop, through buffers and inverters only. |
| Synchronisers | A flip-flop that samples the other clock or `win_hi`, `win_lo` or `mon_cmp` takes it straight from one flip-flop or pin, and feeds one flip-flop of its own clock alone, until two stages of the chain share a clock edge. The feedback count's chain is a falling-edge sample and two rising-edge stages. |
| Resets | Every flip-flop is cleared by a two-stage reset synchroniser of its own clock, and only those stages are cleared by `rst_n`. |
| Gray words | A word of two or more bits that crosses, stepped from reset in its own clock until it repeats, changes at most one bit a step (the 10-bit feedback count and the 2-bit reference phase). |

`lock` and the STATUS read take the feedback domain's watchdog flag without a synchroniser on purpose, because the reference domain cannot move while the reference is away. The check does not time anything, and OpenSTA has not been run on the new netlist.

`make logic-edits` applies each planted edit in `tests/cases/logic_edits` and `tests/cases/netlist_edits` to a copy of the RTL and expects a failure: the whole bench for each behavioural edit, and the netlist check for each structural one. `tests/test_edits.py` does the same with only the cases that each edit names. On commit c70cc03 `make logic-edits` caught all 15 edits, and some behavioural edits fail more cases than the one named below (the threshold one count higher also fails both fixed-lag cases). The cases added for the review, and the edits they fail, are below.

| Case or check | What it covers | Edit it fails |
|---|---|---|
| `fast_fb_1p5` | `fb` 1.5 % fast from reset, so 32-cycle counts read 32 and 33 in turn. Lock must never rise in 2304 cycles after the loop closes. | good windows not consecutive |
| `fast_fb_3p2` | `fb` 3.2 % fast from reset, counts of 33. Lock must never rise. | 31 or 33 taken as exact |
| `calibrate` | Lock no sooner than the settle time and four windows after the loop closes (384 cycles, and it locked at 384). | lock after one window |
| `drift_after_lock` | `clear` drops `drift` before the next window sets it again. | `clear` keeps `drift` |
| `window_chatter` | `win_hi` high 15 cycles of every 16 while the loop closes. No band step, lock on the searched band. | window read without its persistence |
| `count_129` | `fb` of exactly 129 counts a try. Every try clears its bit and the search ends on band 0. | threshold one count higher (`aligned_fb`, 128 counts, fails the one a count lower) |
| `ref_stop` | `preset`, `div_rstb` and `cp_en` hold through a 2 µs outage in lock and the relock, and STATUS read 1 µs into the outage without a reference edge reads 0x04 with `lock` low. | a loss in lock restarting the search, STATUS reading the registered lock |
| `band7_hysteresis` | ss, 125 °C, N = 20 on a 52.75 MHz reference, 1055 MHz at band 7 locking 4.4 mV above the release point. `vctrl` peaks at 0.7742 V, and the loop locks at 0.7002 V with `win_hi` still set, 672 cycles after it closed, with `drift`. | end band failing without the count |
| `band0_hysteresis` | The same at band 0 on the nominal parameters: `vctrl` falls to 0.4161 V and locks at 0.4611 V with `win_lo` still set. | end band failing without the count |
| netlist check | Analog outputs, synchronisers, resets and Gray words as above. | gate decodes of `div_rstb`, `preset` and `cp_en`, a binary count in place of Gray, the count's middle synchroniser stage removed, `win_hi` and `win_lo` unsynchronised, the `fb` reset released without its synchroniser |

On the present circuits band 7 reaches 1055 MHz at about 0.64 V at ss and 125 °C, inside its window, so `band7_hysteresis` scales the ring by `freq_scale` 0.97168 to put the lock point where the review found it on the circuits of commit 3e07550, which had the smaller top band. The unreachable cases now put the target 15 % beyond band 7 at the supply and band 0 at ground, because an end band that reaches the target above or below its window now locks there with `drift`.

## Benches

The sign-off benches are command benches that `signoff` runs at each corner. Each reads the corner's model header and cell netlist from the tool, runs everything it needs at that corner (benches share no results), and turns waveforms into figures with tested code in `hopquad/`.

| Bench | What it runs |
|---|---|
| `osc` | All eight bands at five `vctrl` points (0.25 V, 0.38, 0.50 and 0.62·vdd, vdd - 0.25 V), with the ring loaded by `div2` and its tap buffers, and the monitor's XOR inputs as 8 fF on each tap (at tt and 125 °C six points moved by at most 0.008 % against the whole monitor, for about a quarter less CPU). Each point runs a 20 ns transient from its own operating point inside one ngspice process, and the frequency is measured over the last 12 ns; a point whose two half-windows differ by more than 0.05 % runs again for 40 ns and fails if they still differ, and a point with no operating point, or one that ngspice found only by its transient start, runs again alone under each of its solver options at `xbias.pb` nodesets 0.55, 0.60, 0.65, 0.70, 0.50 and 0.45 V below vdd in turn, and fails only when all of them fail. It prints the rows, K/f in the window and over the whole range, the margins of band 7's window top above 1000 MHz and band 0's window bottom below 800 MHz, and the drift at a fixed band between -40 and 125 °C. |
| `loop` | The two-run form of the specification. The settling run has the behavioural ring and dividers, with `refbuf`, `pfd`, `cp`, `lpf`, `vi`, `bias` and `wincomp` on transistors and the band DAC and replica bias as the V-I's load. The ring follows the V-I's output current, read in a 0 V source, on a curve fitted at the corner to the bench's own oscillator sweep, with the current at each swept `vctrl` from a DC run of the settling circuit with the pump off (`benches/loop_vi.sp`); the run fails when the current leaves the fitted span. It takes a reference step of 100 ps early, measured at the first pumped edge (the bench fails outside 100 ± 5 ps), which gives lock, the static phase error and its split between the pump and the PFD, and the transient for the model comparison, and then a 15 ps step from lock for the small-step comparison. Ten reference cycles of the whole transistor loop, started at the settled voltage with 30 ps more offset once pump-off probes have put the `fb` period within 2e-5 of 20 ns, must show 10 `fb` edges of exactly N ring cycles, an error that shrinks to two thirds once the drift that the last probe predicts is removed, and C1 charged the right way, and give spur and power. `locked` is 1 only when both runs pass. The settling stage (probe, align runs and main run, at one step limit) runs with a 400 ps step limit and then, if ngspice stops on a too small step, with `gmin=1e-15`, then at 200 ps with each option set; it prints the step limit it took. It then runs the model from the same preset on both steps. N is 18 at tt, 20 at ss and 16 at ff. |
| `model` | Fits the model at the corner and temperature (oscillator curves at -40, 27 and 125 °C for the bands that N = 16, 18 and 20 reach, the pump's currents and its table of net charge a cycle against skew, the filter, the window) and runs it with the RTL: bandwidth and peaking for each N with the band picked at this temperature end and at the other, calibration from reset, a temperature ramp from -40 to 125 °C and back judged from the phase error, and lock time from a 2 % frequency error. |
| `jitter` | The ring's impulse sensitivity from 20 charge kicks of 2 fC against an unkicked copy, device noise from `.noise` at 12 frozen states across the ring cycle, and `.noise` of the control path, pump, filter resistor, reference buffer and dividers, combined through the linear loop from 10 kHz to 25 MHz. It is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. |
| `iq` | `div2` driven by the transistor ring and its duty buffers, with `divn`, the monitor's tap load (8 fF a tap) and one `sg13g2_inv_8` input plus 20 fF on each output. Each N runs 30 ns from its own operating point, starting at the corner's lock point without mismatch from `benches/iq_points.txt` (written by `make iq-table`), and runs again from the frequency it read, at most twice, while `ck` is more than 1.5 % off target; a corner that the table does not hold searches the band with the sample's own probes. A point without an operating point runs again alone on the oscillator sweep's `xbias.pb` nodeset ladder. It measures the quadrature error at the loaded outputs over three I cycles after 20 ns. The locked row runs 16 mismatch samples at each corner. |
| `logic` | The RTL's self-checking testbench around the model in Icarus Verilog (no corner), 26 cases in three runs (nominal parameters, low supply, and ss at 125 °C), and a reset run with no initial values that counts unknown output bits. |

Block testbenches are plain ngspice decks in `benches/`, run at one corner by `make bench-<block> CORNER=tt|ss|ff` (`cp`, `pfd`, `div2`, `wincomp`, `monitor`, `divn`), which prepend the corner's header and the cells and judge the waveforms in `hopquad/blockbench.py`. `make bench-blocks` runs all six at the three corners. `make bench-bias`, `make bench-biasdc` (the bias block's currents and headroom over supply at -40, 27 and 125 °C) and `make bench-pushing` (the ring's frequency against supply at a fixed band and `vctrl`) run on their own, and their figures are in `doc/design_review.rst`. `make low-rail CORNER=ss` (outside CI) runs band 7 at its window top, 0.62·vdd, through the schematic V-I and bias at both temperature ends, once with the ring and the V-I on vdd and once on a rail 50 mV below it, and fails if either margin above 1000 MHz is under 4 %. `make vi` prints the V-I current and band 3's K/f against `vctrl` at both temperature ends. `benches/loop_behavioural.sp` is the behavioural loop of the first design (`make behavioural`).

## Open items

`signoff/pending` lists every row that is not met yet and every part of the specification that is not built yet, each with a plain reason and its best figure, and CI prints it. The drawn ring is not back in the loop yet (see Layout), the monitor bench, the logic's OpenROAD flow, two of the four planted faults, the crossing runs and the datasheet are still to come. `doc/design_review.rst` keeps the review of the plan, of the first loop and of the bias change, and `doc/failures.md` the design failures met so far, with their causes and fixes.
