# hopquad

hopquad is a quadrature transmit-clock PLL in IHP SG13G2 for the quarter-rate serializer of a 1.6 to 2.0 Gb/s serial-link transmitter. A 50 MHz reference, fed through 50 Ω, is multiplied by N = 16, 18 or 20 in a three-stage differential ring that runs at 800 to 1000 MHz in one of eight bands. A master-slave divide-by-2 gives differential I and Q clocks at 400, 450 or 500 MHz, and a TSPC divide-by-8/9/10 closes the loop. Between the loop filter and the ring sits a current-pumping V-I converter: segments switch in extra current where the ring's tuning curve flattens, and a band DAC multiplies that current by one gain per band, so the oscillator gain, as a fraction of frequency, is nearly the same in every band (0.43 to 0.73/V inside the window over the three corners at -40 and 125 °C, against the 0.46 to 0.58/V aimed at). A monitor reads the I/Q quadrature error by XOR averaging against an rppd ladder.

Every analog block is a hand-written SPICE subcircuit on the kit's sg13_lv MOS, rppd and cap_cmim. The control logic, the real-number model, the jitter budget and the ring layout are not built yet (see the open items below).

```
ref_in ─50Ω─ refbuf ─ref─┐                           ┌─ div2 ─ i,ib,q,qb ─ iq_driver ─ out_i/ib/q/qb
                         pfd ─up,dn─ cp ─vctrl─ lpf   │    │  (one tap buffer on each phase)
             fb ─────────┘            │   │           │    └─ ti ─ divn (÷8/9/10) ─ fb
                                      │   wincomp ─ win_hi, win_lo
                                vi ◀──┘               │
                                 └─ iin ─ ring: band_dac × (iin + ib_ring), delay cells, replica bias, duty buffers ─ ck,ckb
bias ─ ib_cp, ib_vi, ib_ring, ib_cmp, ib_mon                       monitor ◀─ ti, tib, tq, tqb
```

## Results

The figures below are from the schematic (transistor netlists with junction areas and estimated wire loads, no layout). The oscillator figures at tt are from `signoff sim signoff/hopquad.toml osc --corner tt`, those at ss and ff from the same bench run directly (`SIGNOFF_CORNER=ss SIGNOFF_TEMP=125 python3 -m hopquad.osc`, and so on), and the loop figures from the runs named above the loop table. No figure here comes from the model, which is not built yet, and no random jitter or phase noise has been estimated yet.

Oscillator bench (`osc`), each corner at -40 and 125 °C:

| Figure | Limit | tt -40 °C | tt 125 °C | ss -40 °C | ss 125 °C | ff -40 °C | ff 125 °C |
|---|---|---|---|---|---|---|---|
| Bands that oscillate and tune | 8 | 8 | 8 | 8 | 8 | 8 | 8 |
| Coverage of 800 to 1000 MHz (%) | 100 | 100 | 100 | 100 | 100 | 100 | 100 |
| Smallest tuning ratio | 1.3 | 1.466 | 1.335 | 1.445 | **1.295** | 1.468 | 1.353 |
| Smallest neighbour overlap (%) | 10 | 78.8 | 76.1 | 76.5 | 72.7 | 80.3 | 78.1 |
| Gain deviation in the window (%) | 25 (stretch) | 4.5 | 6.1 | 2.0 | 4.8 | 5.8 | 6.8 |
| K/f in the window (1/V) | 0.46 to 0.58 (plan) | 0.565 to 0.674 | 0.455 to 0.516 | 0.566 to 0.733 | 0.432 to 0.555 | 0.527 to 0.607 | 0.431 to 0.481 |
| K/f over the whole range (1/V) | | 0.471 to 0.674 | 0.358 to 0.526 | 0.521 to 0.733 | 0.358 to 0.567 | 0.418 to 0.620 | 0.327 to 0.489 |
| Coverage by the windows alone (%) | | 100 | 100 | 100 | 100 | 100 | 100 |

Between -40 and 125 °C, at the band nearest 900 MHz and a fixed `vctrl`, the frequency rises by 4.6, 2.7 and 1.2 % at 0.38, 0.50 and 0.62·vdd at tt (band 4), by 6.1, 4.0 and 2.5 % at ss (band 6) and by 4.7, 2.8 and 1.1 % at ff (band 1). The plan allows 6 %.

Whole transistor loop (`loop`), N = 18 at tt, 20 at ss and 16 at ff. The tt column is from `make`, and the ss and ff columns are from `signoff run signoff/hopquad.toml` in a clean clone, whose tt figures were the same apart from the run time (37.6 points a second, 52.2 CPU minutes).

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Locked (5 ps band over 25 cycles, period within 0.01 %) | 1 | 1 | 1 | 1 |
| Reference spur (dBc) | -35 | -67.5 | -74.5 | -69.5 |
| Supply power (mW) | 20 at tt | 3.77 | 4.22 | 3.42 |
| Static phase error (ps), `fb` leading | 80 (stretch) | 32.3 | 54.4 | 26.4 |
| Offset spread over the last 25 cycles (ps) | 5 | 2.6 | 2.7 | 1.8 |
| Mean `fb` period (ns) | 20 ± 0.002 | 19.99989 | 19.99989 | 20.00005 |
| Preset band and lock voltage | | band 3, 0.6724 V | band 7, 0.5424 V | band 0, 0.6137 V |
| Settling within 5 ps of the final offset after the 100 ps step (µs) | | 1.46 | 1.48 | 0.36 |
| Time points | | 117,898 | 126,521 | 113,798 |
| Time points a second | 100 (plan) | 36.8 | 37.4 | 35.4 |
| CPU minutes (transient alone) | | 53.3 | 56.4 | 53.6 |

The whole transistor loop runs at 35 to 37 time points a second, well under the 100 the plan assumed, so one corner takes about an hour and a whole sign-off run about an hour and a half on 8 cores. Lock is still judged on the whole transistor run at every corner. The static phase error follows the pump's charge offset at zero phase error, which the pump's own bench put at +21 to +42 ps. The linear model (`make linear`) gives 1.99 MHz bandwidth, 0.87 dB peaking and 66° phase margin for the nominal loop. It also shows that the loop is not overdamped: after a 100 ps step the phase error swings through about 11 % of the step before it settles. The behavioural loop (`make behavioural`, tt) falls below 5 ps 1.08 µs after the step and below 2 ps after 1.84 µs, against 1.076 and 1.828 µs in the linear model, and the two differ by at most 5.9 % of the step, early in the transient.

## Running it

You need the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45 with OSDI, Python 3 with numpy and pytest, and the `signoff` command. `signoff` is the project's sign-off tool and is not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the open list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Runs the whole transistor loop at the typical corner (`signoff sim signoff/hopquad.toml loop --corner tt`) and prints its figures. It takes about an hour. |
| `make check` | Runs the unit tests, then `signoff run` whole on each configuration in `signoff/`, and prints the open items. This is what `.ci/run` calls, after it installs pytest, numpy, make and patch. |

`make osc` runs the oscillator bench at the typical corner, `make behavioural` the behavioural loop against the linear model, and `make linear` the linear model with its tolerance spread.

## Blocks

Each block is one subcircuit in `circuits/`, with the reason for each size beside the device. `circuits/hopquad.sp` connects them and holds 21.6 pF of MIM supply decoupling. Bias outputs `ib_*` are NMOS drains that sink current, and each block receives its bias on a diode-connected PMOS.

| Block | Ports | Function |
|---|---|---|
| `refbuf` | `ref_in ref vdd vss` | Squares the 50 MHz reference into CMOS. |
| `pfd` | `ref fb up upb dn dnb vdd vss` | Tri-state PFD with its own flip-flops and a gate-delay reset. The complement outputs are skewed so one pump switch of each pair is always on. |
| `cp` | `up upb dn dnb en preset vmid ibias vctrl vdd vss` | 18 µA current-steering pump with a unity-gain dummy branch, a replica that sets the down current, a preset gate to `vmid`, and an enable. |
| `lpf` | `vctrl vss` | 19 kΩ rppd in series with 50 pF, and 2.0 pF in parallel, of cap_cmim. |
| `vi` | `vctrl ibias iout vdd vss` | V-I converter: PMOS and NMOS input pairs and three pumping segments, each a degenerated pair against its own vdd-ratio tap, so the input thresholds cancel. |
| `ring` | `iin ibias band2 band1 band0 ck ckb vdd vss` | `band_dac` (eight one-hot legs in 9 % steps), `replica_bias`, three symmetric-load `delay_cell`s and two cross-coupled `duty_buffer`s. |
| `div2` | `ck ckb rstb i ib q qb ti tib tq tqb vdd vss` | Master-slave C2MOS divide-by-2, with one identical tap buffer on each phase. |
| `iq_driver` | `i ib q qb out_i out_ib out_q out_qb vdd vss` | Four matched inverter chains into the serializer inputs. |
| `divn` | `clk nsel1 nsel0 rstb fb vdd vss` | TSPC Johnson counter dividing by 8, 9 or 10 (`nsel` 00, 01, 10; 11 gives 10). |
| `bias` | `ib_cp ib_vi ib_ring ib_cmp ib_mon vdd vss` | Constant-gm core with start-up, and a vdd/R reference that forces 0.285·vdd across a 19 kΩ rppd matched to the filter resistor. `ib_cp` (18 µA) is that vdd/R current, so Icp·R tracks. `ib_ring` and `ib_vi` (20 µA) are 17.5 µA of vdd/R and 2.5 µA of the core, because the core current alone rises about 2.2 times from -40 to 125 °C. `ib_cmp` and `ib_mon` (10 µA) are core currents. |
| `wincomp` | `vctrl ibias vmid hi lo vdd vss` | Two comparators with hysteresis against an rppd ladder at 0.38 and 0.62·vdd. `vmid` is the 0.50·vdd tap. |
| `monitor` | `i ib q qb clk swap code5..code0 cmp ibias vdd vss` | Mirrored XOR and XNOR, RC averages, a StrongARM comparator, and two mirrored rppd ladders from 82° (code 0) to 97.75° (code 63). With `swap` low, `cmp` is 1 when the XOR average is above the ladder; `swap` inverts that. |

The top level adds `band2..0`, `nsel1..0`, `cp_en`, `preset`, `div_rstb`, `mon_clk`, `mon_swap` and `mon_code5..0` as inputs from the logic, and `ref`, `fb`, `win_hi`, `win_lo` and `mon_cmp` as outputs to it.

## Benches

The benches are command benches that `signoff` runs at each corner. They read the corner's model header and cell netlist from the tool, and turn waveforms into figures with `hopquad/measure.py` and `hopquad/bandplan.py`, whose tests are in `tests/`.

- `osc` (`hopquad/osc.py`) sweeps `vctrl` over 0.25 V, 0.38, 0.50 and 0.62·vdd and vdd - 0.25 V on all eight bands, in one transient per run, with the ring loaded by `div2`, its tap buffers and the monitor as in the loop. Each point is held for 45 ns, because the ring's bias lines settle with a time constant of about 8 ns, and the frequency is measured over the last 8 ns. It runs at -40 and 125 °C at each corner. Besides the rows, it prints the oscillator gain K/f inside the window and over the whole range, the coverage of the windows alone, and the frequency change at a fixed band for `vctrl` of 0.38, 0.50 and 0.62·vdd between -40 and 125 °C.
- `loop` (`hopquad/loop.py`) targets N = 18 at tt, 20 at ss and 16 at ff. It picks the band whose frequency at 0.50·vdd is nearest the target, finds the lock voltage by a short secant search on the same oscillator deck, and presets C1 and C2 to it. A probe run with the pump off finds the `fb` phase and the reference buffer delay. The whole transistor loop then runs for 2.5 µs with the reference, fed through 50 Ω with 300 ps edges, 100 ps late from the first pumped edge onward. The loop counts as locked when the ref-to-fb offset stays within a 5 ps band over the last 25 reference cycles and the mean `fb` period is 20 ns within 0.01 %. The spur comes from an FFT of `ck` over the last 20 reference cycles, and the power from the supply, which is fed through 1 Ω, over the same cycles.
- `benches/loop_behavioural.sp` is the loop on behavioural blocks (`make behavioural`). It confirmed the loop numbers while the transistor blocks were designed. Once its oscillator and dividers are fitted to their benches at each corner, it serves as the settling run of the two-run form.

## Open items

`signoff/pending` lists every row that is not met yet, and every part of the specification that is not built yet, each with a plain reason. CI prints it. `doc/design_review.rst` keeps the review of the plan, and `doc/failures.md` the design failures met so far, with their causes and fixes.
