# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in. Figures name the bench and corner that showed them.

## Monitor comparator remembered its last decision

`cmp` stayed at its previous value for six codes of input in the monitor's own skew bench at tt. The set-reset NAND gates loaded the two StrongARM outputs unequally, about 1 fF apart depending on their state, which biased every decision toward the last one. Equal inverters now buffer both StrongARM outputs, and the latch is a NOR set-reset pair behind them.

## Monitor averages started off by 5 to 10 mV

The first decisions of the monitor bench saw averages 5 to 10 mV off because `ib` and `qb` started low at time zero, so both XOR gates sat high for the first cycle and charged the filters. The bench now starts the complement sources high. The logic must still wait about 20 reference cycles after the I/Q clocks start before its first decision, which the RC time constants set.

## Single-ended XOR and a single ladder tap were dropped

A single-ended XOR showed -0.5° of edge asymmetry at tt, beyond the 0.3° budget, so the monitor uses a mirrored XOR and XNOR pair whose averages are compared. A single ladder tap against a fixed vdd/2 leaves the square-law term of a four-input comparator uncancelled, estimated at about 3° at the span ends, so two mirrored ladders give the tap and its complement.

## Divide-by-2 duty at 47.6 %

The first `div2` gave 47.6 % duty at `i` (46.4 % at `out_i`) in its I/Q bench at tt with 50 % clocks. The reset switch made the pull-up of each latch node three transistors high against a two-high pull-down, so `i` rose slowly. Each node now carries an always-on copy of the opposite node's reset switch, so every stack is three high, and the latch P/N ratio went to 2.3. Duty is now 49.8 %.

## Divide-by-2 edges too slow with the kit's P/N ratio

With the standard cells' 1.5 P/N ratio the latch edges at `i` took 198 ps to rise at tt. The latch devices were widened (NMOS 2.22 µm, PMOS 5.04 µm), and the rise time is now 113 ps.

## Divide-by-N fired just after reset

`divn` gave an `fb` edge about 0.3 ns after `rstb` rose while `clk` was high, and a release near the falling clock edge could leave a runt. The clear cut only the output stage, so the first flip-flop released the value it had already taken. The feedback input of the first flip-flop is now held low during reset.

## First ring ran at 2.38 GHz

The first sizing of the delay cell ran at 2.38 GHz in band 3 at tt, because the node capacitance was far below the estimate. The symmetric loads went from 12/0.26 µm to 44.8/0.55 µm, longer and wider, which also lowers their flicker noise.

## Duty buffer at 51.5 to 52.5 %

The plain differential-amplifier buffer gave 51.5 to 52.5 % duty at `ck` because its pull-down path has one more mirror, about 20 ps later. The two buffers' first inverters are now cross-coupled by a weaker inverter pair (the `own` and `mate` ports), and the last 0.4 % was trimmed with the output NMOS width (2 to 2.34 µm). Duty is 49.7 to 50.1 % over the three corners and both temperature ends at tt.

## Band 7 compressed at ss

At ss band 7 tuned only 1.31:1 and ran 25 % below tt at 75 µA, because the large load swing pushed `vbp` to 0.27 V and the tail went into triode. The tail went from 32 to 64 µm with its `vbn` diode scaled, and the loads got a higher W/L. Band 7 now tunes 1.43:1 at ss and runs 21 % below tt at 75 µA.

## Ring frequency fell 10 % when hot at high current

With an 8 µm input pair the ring lost about 10 % of frequency between -40 and 125 °C at high current, because the pair no longer switched fully when hot. The pair is now 16 µm, which brought band 3 at 75 µA to -5 %. The drift still reaches +10 % at band 0 with 30 µA and -11 % at band 7 with 75 µA, outside the range the loop uses.

## Mirrored down current mismatched by 7 to 14 %

A plain NMOS mirror for the pump's down current gave 17.7 to 23.9 µA over `vctrl` from 0.25 to 0.95 V at tt, even at 2 µm length, because the kit's NMOS output resistance is low. A half-size replica of both pump paths is now held at `vctrl` by an amplifier that sets the down current's gate bias. Mismatch is 0.5 to 1.1 % over the three corners.

## Pump replica lost control above 0.65 V

The replica amplifier had an NMOS input and its output could not reach down to the bias node once its tail rose with `vctrl`. Its output is now folded through mirrors.

## Scaled pump replica switches mismatched by 10 to 16 %

Quarter-size replica switches, narrower or longer than the main ones, did not copy the main switches' voltage drop. The replica is now half size, built from one finger of each two-finger switch.

## Aligned pump switch edges cost 60 ps of static phase error

With the true and complement steering signals aligned, both switches of a pair turned off together at each crossing, which gave -61 ps of equivalent static phase error at tt. The PFD output drivers are skewed so that one switch of each pair is always on through a transition (upb leads up by 44 ps at turn-on, dnb leads dn by 46 ps at turn-off). The open-loop equivalent error is now +21 to +42 ps over the three corners.

## RC reset delay gave 480 ps pulses

An RC in the PFD reset path stretched the reset pulse to 480 ps because its slow edge slowed the gates after it. The delay is now a NAND and one inverter. Because that delay is gate delay, the pulse tracks the corner (175 ps at tt, 250 ps at ss, 130 ps at ff), and at ff it falls below the 150 ps the plan asks for.

## Window comparator `hi` never switched

The tail bias node of the `hi` comparator was left undriven by the netlist generator, so `hi` never switched in the window bench. The bias mirror is now connected.

## Oscillator sweep read unsettled frequencies

The first `osc` bench stepped `vctrl` and the band in one transient with 14 ns holds. At tt the first point of each band read higher than the next one (band 1 read 766 MHz at 0.25 V and 629 MHz at 0.38·vdd), so the bench counted one band as tuning. A step response at band 4 showed the ring's `vbn` and `vbp` lines settling with a time constant of about 8 ns after a `vctrl` step, through the MIM that filters them. The bench now holds each point for 45 ns (50 ns for the first) and measures over the last 8 ns, and every other band runs downward so each step stays small.

## Constant-gm bias made the ring drift 56 % over temperature

With the constant-gm core feeding the ring and the V-I directly, band 3 at 0.50·vdd went from 679 to 1061 MHz between -40 and 125 °C in the V-I and ring chain bench at tt. The core current rises about 2.2 times over that range, while the ring at a fixed current moves only from 879 to 828 MHz. `ib_ring` and `ib_vi` are now 17.5 µA of the vdd/R current plus 2.5 µA of the core, set by two finger counts, and `ib_cmp` and `ib_mon` stay core currents. The cost is that `ib_ring` and `ib_vi` follow vdd (about ±4.5 % over 1.14 to 1.26 V) and the rppd spread. The drift at a fixed band and `vctrl` is now 1.1 to 6.1 % over the three corners in `osc`.

## Unequal PMOS fingers mirrored 0.63 of the intended current

A 21.6 µm single-finger PMOS mirroring 8 µm fingers gave 0.63 of the intended current in the V-I's first bench at tt. Every V-I mirror is now built from identical 0.5 µA unit fingers, so each weight is a finger count.

## V-I segment tails moved with drain voltage

The lv NMOS current rises about 15 % from 0.45 V to 1 V of drain even at 4 µm length, so the V-I segment tails moved with temperature as the common source moved. The tails are cascoded from a wide-swing reference, and the `iout` mirror, which had 0.35 V on its diode against 0.6 V on `iout` (11 to 17 % error), is a wide-swing cascode too.

## `ib_cp` amplifier ran out of headroom when hot

The amplifier that forces 0.285·vdd across the 19 kΩ rppd drove the output device's gate directly and ran out of headroom at 125 °C (55 mV offset, `ib_cp` 12 % high). It now drives a diode branch that every copy mirrors, and its load is sized at the near-zero-tempco current density, which took a further 10 mV of offset at 125 °C away. A cascode bias taken from the core alone doubled its resistor drop at 125 °C, so half of that current is now vdd/R.

## Band-select switches starved band 7

The 2 µm select switches in each band DAC leg's drain dropped 0.43 V at band 7, ss, 1.14 V and the top of the control range, which left the leg mirror 0.19 V of drain voltage, and band 7 tuned only 1.298:1 (`osc`, ss, 125 °C). The legs are now selected on their gates through transmission gates to the diode, and a small PMOS parks a deselected leg at vdd. Band 7 tunes 1.354:1 there.

## Drift figure hid band 3

`osc` prints its drift at the band nearest 900 MHz only. A study of band 3 at ss showed +9.7 to +13.8 % between -40 and 125 °C, because the core share in `ib_ring` and `ib_vi` more than doubles when hot, and the ring itself runs faster hot at low current. The bias mix was redesigned (next note).

## Ring gain falls as an exponent of its current

The ring follows f ∝ I^α with α = 0.675 at -40 °C and 0.557 at 125 °C (ss, band 3), the same over the whole current range, so no V-I shape alone can remove the 1.2 ratio of cold to hot K/f. `ib_vi` is now 15 µA of vdd/R plus 5 µA of the core (+21 % hot) and `ib_ring` 37.5 µA of vdd/R less 5 µA of the core (-12 % hot), which turns the tuning curve with temperature. Cold and hot K/f now agree at each corner, and the remaining spread (0.430 to 0.610/V) is process.

## Oscillator holds were slow and still unsettled

With 45 ns holds band 7 at 0.25 V, ss, 125 °C read 886.4 MHz against 881.8 MHz from its own operating point, and one `osc` point took 16.8 CPU minutes. Each point now runs a 13 ns transient from its own operating point inside one ngspice process, and takes 5 to 6 CPU minutes. A 6 ns measuring window read 0 Hz at 488 MHz, because it held two rising edges only, so the window is 9 ns.

## Operating points failed at `xbias.pb`

Per-point operating points failed on 2 of 40 points at ss, -40 °C, with gmin and source stepping both failing. The matrix was singular because the monitor's gate nodes float while its clock is held. The oscillator decks now set `rshunt=1e12`.

## Divide-by-N kept an upset state

A plain twisted-ring feedback shifts any pattern around for ever, so 01010 divided by 2 in divide-by-10 mode until `div_rstb` (42 of 69 upset states failed in `make bench-divn` at tt). Flip-flop 2 now takes q1 or (q0 and q2), which is zero on every legal state and returns every upset to the count within one count cycle.

## Window hysteresis too wide

The 1.2 times cross-coupled loads gave 16 to 23 mV of hysteresis. At 1.14 times it is 11 to 15 mV, and every trip point lies within 8 mV of its tap (`make bench-wincomp`).

## divn bench never reached its operating point

With 72 copies of the counter the dynamic nodes kept gmin stepping busy for 14 minutes. The bench skips the operating point (`uic`) and sets q, qb and the precharged nodes.

## Phase sweep time step collapsed

A 10 ps step limit with edges placed on a 5 ps grid drove the step to 1e-23 s at the `fb` edges. A 9.7 ps limit cured it.

## Pump gain in pulsed operation

The pump's net charge per unit of phase error is 1.27 to 1.41 times its DC current at its zero-charge point (`make bench-cp`), because where `dn` is the longer pulse the switching charge adds to it. A model fitted from DC currents alone underestimates the loop gain by that much.

## Register writes just after reset were lost

The register block sits behind a two-flop reset synchroniser on `clk_ref`, so writes in the first two cycles after `rst_n` rises are ignored. The testbench waits two cycles, and a host must too.

## Model hung at one time step

The first model divider toggled only when fewer than 1e-9 ring cycles remained, below what 1 fs resolves, so the wait rounded to zero and the simulation never advanced. The test is now on time.

## Jitter copies drifted apart

In the jitter bench the kicked and the reference copies of the ring drifted 60 ppm apart, because the reference copy's `divn` and monitor drew their current through the shared 1 Ω supply. Those loads now have their own supply, and the remaining drift is removed by a median slope. Linear interpolation of the edges erred by about 80 fs at 200 steps a cycle against kick shifts of 0.4 ps, so edges come from a cubic crossing of a - ab.

## Jitter kick windows slipped at ss

The kick windows were placed on the reference ring's edges, and at ss the kicked ring lagged by 0.2 cycle, so windows picked up edges already moved by the next kick. Windows now follow the kicked ring's own edges.

## Control-path noise sets the jitter

The first jitter estimate was 38 to 40 ps rms against 12 ps at every corner. The ring's own devices give 4 to 6 ps. The rest is noise on the ring's tail bias `vbn` from the bias block (57 % at 1 MHz), the band DAC (29 %), the V-I and the replica bias.

The ring's fixed current and the V-I mirrors now take their gates through 520 kΩ and 3.75 pF filters, which cut the control share to about 26 ps at tt in a quick `.noise` estimate.

After the filters, the control share at tt came from many devices, and the largest, the replica diode, carried about 17 % of its power. The split below comes from the bench's own control-path `.noise` deck at its tt lock point (band 4), rerun with a summary by device and taken through the same loop budget. The 520 kΩ filter resistor shows up in it through its own thermal noise above the 80 kHz corner.

| Device | Block | tt, after the filters (ps) |
|---|---|---|
| Replica diode `XN1` | `replica_bias` | 10.8 |
| `ibias` diode `XP2` | `band_dac` | 10.6 |
| Band 4 `ibias` leg `XP44` | `band_dac` | 9.1 |
| Filter resistor `XRFR` | `bias` | 8.6 |
| `iin` diode `XP1` | `band_dac` | 7.2 |
| Band 4 `iin` leg `XP34` | `band_dac` | 6.2 |
| `ib_ring` output `XM_ib_ring` | `bias` | 5.0 |
| Sum mirrors `XMPS` and `XMPO` | `vi` | 4.2 and 4.1 |

The second attempt made every band DAC mirror device 1 µm long at its old W/L, which cuts its flicker to a quarter at the same gate voltage, and degenerated the `ibias` side by 2.7 kΩ (about one 1/gm, 90 mV). The replica diode got four tail fingers instead of two, so it is quieter against the same tail current, and every DAC leg now mirrors at twice its band gain. The DAC therefore draws twice the current it did (up to 380 µA at ff). The third attempt degenerated the `iin` side by 2 kΩ, which leaves `iin` at about 0.5 V at ss and -40 °C with the V-I at full current, and made the `ib_ring` output pair in `bias` 8 µm long, so the filter resistor's noise moves less current.

| Attempt | Change | tt (ps) | ss (ps) | ff (ps) |
|---|---|---|---|---|
| 1 | Bias filters on `ib_ring` and the V-I mirror gates | 26.5 (control 26.0, ring 4.8) | 22.6 | 29.7 |
| 2 | DAC mirrors at 1 µm, `ibias` side degenerated, replica diode of four fingers | 20.6 (control 20.0, ring 4.9) | not run | not run |
| 3 | DAC `iin` side degenerated, `ib_ring` output pair at 8 µm | 19.0 (control 18.3, ring 4.9) | 16.9 (control 16.2, ring 4.2) | 20.9 (control 20.1, ring 5.8) |

Each figure is `rj_ps` of `signoff sim signoff/hopquad.toml jitter --corner X` on the schematic. The `osc` rows stayed met at ss and ff at both temperature ends after attempts 2 and 3. After the third, the smallest tuning ratio is 1.362 at ss and 125 °C, band 7's window top sits 5.4 % above 1000 MHz at ss and 125 °C (5.8 % before the second attempt), band 0's window bottom sits 7.3 % below 800 MHz at ff and -40 °C (5.6 % before), and K/f in the window spans 0.435 to 0.610/V at ss and ff. The drift of a fixed band from -40 to 125 °C grew to -3.8 to -4.3 % at ss (band 6) and -2.5 to -3.1 % at ff (band 1), still inside the plan's 6 %.

What is left is spread thin. After the third attempt the largest shares at tt are the replica diode (7.8 ps), the filter resistor `XRFR` (5.1 ps), the V-I sum mirrors (4.5 and 4.4 ps), the V-I filter resistor `XRF` (4.3 ps) and the `ib_ring` output (4.2 ps). The replica diode can only get quieter with more fingers and a larger DAC current again, because its length must match the cell tails. The V-I sum mirrors cannot be degenerated or given more overdrive, because their low `|vgs|` keeps the pump inputs saturated at the top of the control range, and their noise is mostly thermal, so a longer device at the same W/L barely helps. A larger filter capacitor in `bias` would cut the resistor's share (from 5.1 ps to under 4 ps with twice the capacitance, in the same estimate), but it would also lengthen the 2 µs time constant that the bias core's start-up already depends on (see the open item `bias_operating_point`).

Attempts 2 and 3 were taken back after a sign-off run on their circuits (`bash .ci/run` in a clean clone, not kept in the tree). The degenerated DAC sides leave less headroom for the V-I's output, and in that run's `iq` bench the band no longer tuned under mismatch in 32 of the 48 samples (at tt sample 1 it ran at 821.0 MHz at 0.540 V and 819.8 MHz at 0.600 V). The circuits are back at attempt 1, and a further attempt must keep the V-I output in saturation at every mismatch sample.

## Bias filter behind the band switches drifted with leakage

A 520 kΩ filter between the band DAC's `ibias` diode and its gate switches brought the jitter estimate to 23.8 ps at tt, but the off switches of the seven unselected legs leak from their parked gates into the filter node. The drop across the resistor was 3.9 mV at ss and 125 °C and 84 mV at ff and 125 °C, and the drift of a fixed band from -40 to 125 °C at ff went from -2.4 % to -22.7 % (`osc`). The filter now sits on the gate of the `ib_ring` output mirror in `bias` and on the V-I mirror gates, where only gate leakage flows (under 0.2 mV at ff and 125 °C).

## Duty-buffer mirror set the quadrature error

Taking one device group at a time out of mismatch, with the draw order kept, put 3.2° of a 3.6° sample on the mirror that compares the two branch currents (1 µm by 0.13 µm). It is now long and wide, and the tail runs at eight times the band current so the larger internal nodes stay fast. Larger devices at the old current made things worse (one sample went from 2.9° to 5.7°), because the mid node slowed.

## Silenced mismatch shifted every later draw

The kit draws no random number for a device whose mismatch is off, so silencing one device changes the draws of every device after it, and two runs then compare different samples. A dummy device with all pins on vss now stands in for each silenced one in such studies.

## Step read 74.6 ps with one time step

With the probe and the main run at the same 20 ps step the loop's step still read 74.6 ps, because the probe's reference edges moved the ring's phase by 25 ps. Short check runs on the main run's own stimulus now line up the first pumped edge.

## Settling-run edges read up to 20 ps off

ngspice's default tolerances with a 100 to 400 ps maximum step put the behavioural `fb` edges up to 20 ps off, and the static error read 11 to 23 ps depending on the step. The settling run uses `reltol=2e-4 trtol=2`, checked against a 5 ps run within 0.4 ps, and retries once with `gmin=1e-15` when it stops on a too-small step. `wrdata` also needs `set numdgt=15`, because 9 digits repeat time stamps near 2 µs.

## Behavioural divider edge set the static error

A 50 ps `fb` edge in the settling run gave 18 ps of static phase error at tt and a 130 ps edge 38 ps. The edge is now measured on the transistor `divn` at each corner.

## Oscillator sweep reads below the ring in the loop

The ten-cycle transistor run started at the settled voltage drifted 476 ps in ten cycles, because the `osc` sweep reads 0.3 to 0.5 % below the ring in the loop. The whole transistor loop preset from the sweep did not settle within 2.5 µs at any corner (phase error -185 ps at 1.1 µs at tt). Both runs now trim their preset with pump-off runs of the loop deck until `fb` is within 2e-4 of 20 ns.

## Unwindowed spur over eight cycles

Over eight cycles the correcting carrier leaked into the sideband bins and the spur read -48 dBc against -69 dBc. The ten-cycle run's spur uses a Hann window.

## Pump charge counted through the control step

The first charge-offset run counted the cycle in which its `vctrl` source stepped, and read -51 and -69 ps. The counted cycles now end a cycle before each step, and the pump's replica loop gets three cycles to settle.

## Pump model ran the control voltage below ground

With the reference stopped, the model's pump current was taken only at the start of each pulse, so `dn` drove `vctrl` below ground. The current now follows `vctrl`, and the band assertion, which raced the reset of `lock`, looks 1 ps later.

## Ten-cycle check read vctrl instead of C1

The ten-cycle transistor run judged the direction of its correction from `vctrl` between pump pulses, and at ff it read -0.001 mV against a start error of +29.6 ps, although the phase error shrank from 29.6 to -6.3 ps. Between pulses `vctrl` still carries the last pulse, because R times C2 is 38 ns, and that swamps the 0.05 mV by which ten cycles move C1. The check now reads the C1 node, which moved +48 to +60 µV at tt and ss.

## Loop run lost its preset

After the bias filters went in, the oscillator sweep at tt and -40 °C and the loop's probe at tt stopped on `xbias.pb` at their operating points. The oscillator sweep now seeds `xbias.pb` with a nodeset and the loop decks shunt every node with 1 TΩ, which cleared both.

At ff a pump-off probe of the loop then found the ring at 700 MHz instead of 800 MHz at the same `vctrl`, so the ten-cycle run could not trim its start. A DC study of the bias core alone at ff, which is not kept in the repository, found no second operating point, and the probe's log showed the real cause. Dynamic gmin, true gmin and source stepping all failed on the whole deck at that `vctrl`, and ngspice fell back to its pseudo-transient start, which drops the `.ic` on the filter. The run began with `vctrl` at 0.317 V instead of 0.581 V, and with the pump off it stayed there. Every loop run now takes the first good initial solution of its deck as a `.nodeset` and fails when its own initial solution misses the preset by more than 1 mV. A first version took the previous run's solution instead. Its last digits changed from run to run, and the ring, which starts from its balanced point, then started in another phase in the main run than in the align runs (a start offset of 652.75 ps for 1 ps asked at ff). With one fixed nodeset the ten-cycle run at ff started within 0.31 ps of its aim and locked (`signoff sim signoff/hopquad.toml loop --corner ff`).

## Start-up released the preset after one time constant

The first count of the band search saw `vctrl` 39 to 50 mV below `vmid` at its start and 5 to 7 mV below at its end at tt, and 58 to 86 mV below at its start at ss (model, parameters of -40 and 125 °C), because the start-up held `preset` for 64 reference cycles. The preset gate pulls C1 to `vmid` through the zero resistor, so the slow pole is (R + Rpreset)·C1, 1.27 µs at tt and 27 °C (63.5 reference cycles), and `vctrl` carries the gate's share of the C1 error. The gate reaches 11.6 kΩ at ss and -40 °C, where the time constant is 1.8 µs.

The start-up now holds the preset for 384 cycles, about six time constants at tt. The first count starts 0.24 to 0.38 mV below `vmid` at tt and 1.09 to 2.38 mV below at ss. Every band picked at tt and ss is unchanged, and so are the bandwidth, peaking, drift and lock-time figures. The search from reset takes 320 cycles (6.4 µs) longer. N = 18 at ss and 125 °C now searches to band 5 and takes one window step to band 6, which costs 256 cycles more, because the low `vctrl` had slowed band 6 enough in its count for the search to pick it directly.

## Pulsed pump gain and the model's settled point

The model settled 8 to 9 ps away from the settling run and pulled in more slowly, which put it 22.8 % of the step away at ss (`loop`). Its pump delivered the DC current per unit of phase error, while the pump on transistors delivers 1.29 to 1.41 times that near its zero-charge point (`make bench-cp`).

The extra gain is a timing effect, not switching charge. With every pump copy at 0.8 of `ib_cp`, the net charge at zero phase error fell in proportion (0.716 to 0.579 fC at ss), so the offset in ps (37.0 to 36.7 ps) and the gain against the DC current (1.41 to 1.45) stayed where they were. Where `dn` is the longer pulse, the difference of the `upb` and `dn` widths at vdd/2 grows about 1.2 ps for each ps of phase error at ss, against 1.0 to 1.1 where `up` is the longer one, and the charge grows faster still. The part that the detector's timing takes and the part that the switch gates take were not separated, and `cp` was left as it is apart from its current.

The pump now runs at 0.8 of `ib_cp` (its bias diode has ten fingers against eight in each copy), so its pulsed gain is near the loop's 18 µA. `make bench-cp` now gives 14.46, 12.27 and 17.19 µA at mid-range and 1.31, 1.45 and 1.29 times that at the zero-charge point at tt, ss and ff, or 19.0, 17.8 and 22.2 µA pulsed, with at most 0.60 % up/down mismatch. The model measures the gain at its own corner from a second short pump run and multiplies its pump currents by it.

A first model with the local gain alone, and the pump runs' `fb` still through a copy of the reference squarer, tracked the settling run within 3 ps for the first ten cycles but settled at -35 ps against -58 ps, so `model_error_pct` rose to 24.85 at ss. With the divider's 179 ps edge on `fb` instead of a squared one, the zero-charge point of the pump run moves from about -34 to -65 ps at ss. The pump runs of the model now drive `fb` as the loop bench's behavioural divider does, with the rise time that the loop bench measures (130 ps in the model bench, which does not measure it), and the model's charge at zero phase error is moved onto the line through the measured zero-charge point.

With the local gain (1.41) on that line the model pulled in too fast, because the net charge rises at only about the DC current where `up` is the longer pulse, and the largest difference was 24 % (model on the loop run's saved settling response, not a bench figure). The loop comparison now takes the mean gain from the zero-charge point to 100 ps above it, the span the step covers, and the model bench keeps the local gain for its small-step bandwidth.

| Attempt | `model_error_pct` tt | `model_error_pct` ss | Model bandwidth at ss (MHz) |
|---|---|---|---|
| Before: DC gain, `fb` through a squarer in the pump runs (sign-off run of d537c5f) | 17.42 | 22.80 | 1.420 to 2.173 |
| Pump at 0.8 of `ib_cp`, local gain 1.375, `fb` through a squarer | not run | 24.85 | not run |
| `fb` with the divider's edge, local gain 1.41 on the line through the zero-charge point | not run | 24.07 (model rerun on the saved settling response) | not run |
| As above, mean gain over the step (1.14 at tt, 1.22 at ss) in the loop comparison | 8.71 | 11.83 | 1.617 to 2.448 |

The figures of the bench rows come from `signoff sim signoff/hopquad.toml loop --corner tt` and `--corner ss` and from `signoff sim signoff/hopquad.toml model --corner ss`. The static phase error is 43.97 ps at tt and 58.40 ps at ss (41.1 and 59.0 ps before). Peaking at ss is 0.724 to 0.897 dB, and the stretch lock time is 3.34 to 3.46 µs (3.46 to 3.56 µs before). About 10 ps of the remaining ss difference is a settled offset, because the pump runs put the zero-charge point at -65.3 ps with the loop's 179 ps `fb` edge, while the settling run settles at -58.4 ps.

The pump change was taken back after a sign-off run that also held jitter attempts 2 and 3. In that run the `jitter` bench's pump-noise run at ss saw only one `dn` pulse after 20 ns and stopped. The pump change alone was then brought back, with `model/nominal.params` rewritten by `make model-nominal`. On those circuits `signoff sim signoff/hopquad.toml jitter --corner ss` runs through (`dn` pulses of 197.8 ps, 22.61 ps in all), and the `loop` bench gives `model_error_pct` 8.71, 11.99 and 6.43 % at tt, ss and ff. Why the pump-noise run lost its `dn` pulses with the jitter attempts in place was not studied, because those attempts stay out.

## Bias cascodes on the diode side leave saturation hot

The bias supply sweep (`make bench-biasdc`) fails at ff and 125 °C, where `ib_ring` reads 2.8 % and `ib_vi` 2.4 % above their diode branches and the core sink in the ring reference carries 0.970 of its share. Half of the current in the cascode bias comes from the core, so `vcasn` rises 48 to 72 mV from -40 to 125 °C, while the `ib_ring` diode gate `nr` falls 63 to 75 mV. The diode-side cascodes XMRC and XMZC and the sink's cascode XMRK are then 83 to 182 mV below the model's vdss at 125 °C at every corner, and the diodes see less drain voltage than their output copies. The fix is open (design review B6). A cascode voltage that follows the diode gates, or a cascode bias fed from vdd/R alone with the core kept only for start-up, should bring the copies within 1 %, and the cold margins at ss (XMRN 6 mV and XM_ib_ring 10 mV above vdss) must be checked again after it.

## Fixed share split off the tuning path

Earlier attempts degenerated the band DAC and ran out of V-I headroom under mismatch. The fixed share of the ring current (58 to 67 % of a cell tail at the lock points) now has its own diode and its own half of every tail, behind 1.04 MΩ and 20 pF with a bypass (`fast`) that the logic closes through every band change. The tuning chain (V-I output, the band DAC's `iin` side, the tuning diode) runs at eight times its first current with no degeneration, the V-I segments at four times, and the replica at full scale. The `jitter` bench (schematic, estimate) gives 8.70, 9.09 and 8.74 ps at tt, ss and ff, for about 1.1 mW more. Four `iq` mismatch samples at ss all tuned, with at most 1.73° of quadrature error.

## Sweep points without an operating point at ss and -40 °C

With the new control path, four of forty `osc` points at ss and -40 °C (bands 5 and 6 near 0.43 and 0.71 V) found no operating point, NaN at `xbias.pb`, with KLU and the 1 TΩ shunts together, even run alone from a cold start. Each converged with one of the two dropped. The sweep now runs such a point again alone under each of those option sets in turn, and fails if none converges. Dropping the shunts alone or KLU alone did not serve every point. A V-I sum mirror at 1 µm length made it worse, and it went back to 0.5 µm.

## Jitter bench left out the noise on vbp

The jitter bench took the control path's noise on `vbn` alone, so the replica's `XN2` and the load diodes reached the ring through `vbp` uncounted. It now measures the ring's gain to each bias line with the others held and runs `.noise` on their weighted sum, which counts correlated sources once. The pump's measured pulsed gain (19.8 µA against the 18 µA assumed) widens the loop to 2.17 MHz. On the old circuits at tt the estimate went from 26.5 to 25.6 ps.

## Oscillator points read before the ring had settled

Each `osc` point ran 13 ns and was read while the bias lines were still recovering from the ring's first edges, 0.19 to 0.89 % low. Points now run 20 ns and are measured over their last 12 ns, and a point whose half windows differ by more than 0.05 % runs again for 40 ns. A 30 ns run tripled the bench's CPU on the old ring, whose bias lines recovered with a 4 to 10 ns time constant.

## Stacked bias diodes stopped the ff loop's settling probe

A repair of design review B6, with the `nm`, `nz` and `nr` references as diodes under stacked cascode diodes, passed `make bench-biasdc` at every corner and temperature end, but the ff loop's settling probe then stopped on a too-small time step at `xbias.pb`. The old bias passed the same deck. The repair was not taken in, and B6 stays open.

## A bypass tied to preset froze the band

In the model with the ring's bypass on `preset`, a target 1 % below band 3 at `vmid` ended the search on band 2, because the fixed share still lagged at the window read, and `vctrl` settled above the window with `drift` set. The logic now drives `fast` from its own flip-flop for 24 reference cycles after every band change (the filter node comes within 1 % in 284 to 350 ns at tt).


## The ff settling probe stopped at the first fb edge

In the sign-off run of commit 83a263c (`bash .ci/run` in a clean clone) the `loop` bench at ff stopped in its settling probe with "Timestep too small" at `xbias.pb`, 9.8 ns into the run, where the behavioural `fb` makes its first edge. The retry with `gmin=1e-15` stopped at the same point, and so did the deck without KLU, without the 1 TΩ shunts or with a tighter `abstol`. With the step limit at 200 ps instead of 400 ps, both option sets ran through. The settling stage (probe, align runs and main run, all at one step limit) now runs on a ladder of the two option sets at 400 ps and then at 200 ps, prints the step limit it took, and fails only when all four stop. `signoff sim signoff/hopquad.toml loop --corner ff` then took the 200 ps pair and locked.

## Quadrature over 3 degrees after the control-path change

The sign-off run of commit 83a263c, the first on the control-path circuits with all 48 `iq` samples, read 4 samples over the 3° limit: sample 14 at every corner (4.13° at tt, 4.42° at ss, 4.39° at ff, with `ck` duty 52.0 to 52.7 %) and ss sample 6 (3.72°). Before the change the worst of 48 was 2.48°. The change moved the duty buffers' tails from `vbn` onto the fixed-share line `vbnf`, and it changed the ring's currents and the netlist order in which the kit draws mismatch, so the samples are not the same draws as before. Which part moved the figure was not studied. The row stands in `signoff/pending`, and judging it at the serializer's single-ended edges and repairing the duty error of `ck` are the next issue's work.

## A sign-off run over two hours

The sign-off run of commit 83a263c took 121 minutes, with other runs sharing the machine: 905 core-minutes of bench points against the plan's 75 minutes on 8 cores. The 48 `iq` samples took 286 of them (5.9 a sample), the nine `model` points 332, `osc` 105, `jitter` 104 and `loop` 74 with its ff point stopped early. The monitor, which only loads `div2`'s tap buffers, now stands in as 8 fF on each tap in the oscillator sweep and the `iq` deck (about a quarter less CPU a point), and the `iq` bench starts each N at the corner's lock point without mismatch from a generated table instead of searching the band with eleven probes (1.5 CPU minutes for tt sample 1 alone, against about 6). The `model` bench's nine points stay as they are: ss at 125 °C and ff at -40 °C each run twice, as the corner's own point and as a temperature end, because the rows that apply at each come from the locked limits.

## A sweep point found no operating point under any option set

In the next sign-off run (commit 830f1cb) band 1 at 0.4332 V at ss and -40 °C found no operating point in the `osc` sweep, nor alone under any of the three option sets, so `osc` failed. The log showed a singular matrix at the internal node of the 1.04 MΩ fixed-share filter resistor before the stop at `xbias.pb`. The same deck converged or failed as the `xbias.pb` nodeset moved by 50 to 100 mV either way, with no order to it. A point that fails now runs again alone over five nodesets (0.45 to 0.65 V below vdd) with each option set, logs the pair that served, and fails only when all fourteen retries fail; `oscillator.sweep` on that point alone found it with KLU and the nodeset 0.60 V below vdd.

## The differential figure hid the serializer's error

The `iq` bench judged quadrature at the differential crossings of `out_i - out_ib` and `out_q - out_qb`, as the mean of the rising and falling delays. Each output's duty error cancelled there, and a lone phase's delay was shared with its complement. The serializer samples the rising edges of the four outputs at the threshold of its `sg13g2_inv_8` inputs. Judged that way on the same 16 samples at tt and ss, ss sample 5 reads 3.81° against 1.88°, tt sample 6 reads 3.21° against 2.86°, and 5 of 32 samples fail where 3 did before. The bench now judges the four rising-edge spacings at the threshold of an `sg13g2_inv_8` probe with its input tied to its output, placed after every other device so that the chain keeps its mismatch draws, and prints the differential figure beside it.

## Three I cycles did not hold the divider's load pattern

`divn` loads the I tap with a pattern that repeats once a feedback cycle, and single I cycles move by up to 0.2°. Three I cycles from 20 ns read up to 0.12° off the mean of a whole feedback cycle (`make iq-settle`, three samples at tt and ss). The figure is now the mean over one whole feedback cycle from 8 ns, which read within 0.025° of a whole cycle from 20 ns in 16 of 18 runs and within 0.10° in all.

## Bias cascodes left saturation hot

A single `vcasn` line, half of it from the core, rose 48 to 72 mV from -40 to 125 °C while the diode gates fell. The diode-side cascodes XMRC, XMZC and XMCC and the sink cascode XMRK went into triode, and the copies read up to 2.8 % high at ff and 125 °C. Biasing `vcasn` from vdd/R alone still left XMRN 19 mV and XMZN 33 mV out of saturation at ff and 125 °C, because the window between the mains' threshold and the cascodes' overdrive closes hot. Each NMOS reference is now a diode under a cascode diode of the outputs' size, and every copy is within 0.3 % at every corner and temperature end.

## Stacked references cut the PMOS copies by 3 to 5 %

The vdd/R copies into the references lost drain voltage when their drains moved two diodes up, so `ib_ring`, `ib_vi` and `ib_cp` fell 3 to 5 %. One or two more fingers on XMRR, XMZR and XMCQ bring them back within about 1 % at tt and 27 °C.

## An oscillator point kept ngspice's transient-start state

At ss and -40 °C, band 5 at 0.433 V found no DC solution, so ngspice fell back to a 10 µs transient from zero. It kept `vbnf` at 0.14 V instead of 0.52 V, the ring never started, and the sweep read 0 Hz. Such a point now counts as one without an operating point and runs again under the next nodeset and option pair.

## The ff settling stage stops at 400 ps with the stacked bias

With the stacked references the ff loop's settling probe stops at 9.82 ns on a too-small step at `xbias.pb` under both option sets at the 400 ps step limit, and runs through at 200 ps, which the step ladder takes. The old bias runs through, and so does the new one with only the `ib_cp` reference stack reverted. Capacitors on `ncpcas`, `pb`, `vcasn` or `ib_cp`, or a filter on the gate of XC_ib_cp, did not help. The cause is not found. Since the settling run's behavioural ring follows the transistor V-I's current, the ff settling stage runs through at 400 ps (sign-off run of commit 38a75f0), so the step ladder no longer steps in there.

## Band 7 on a lowered ring rail

With the ring and the V-I 50 mV below vdd, band 7's window top at ss and 125 °C read 3.85 % above 1000 MHz against the plan's 4 % (`make low-rail CORNER=ss`), and 3.87 % with the bias repair. Band 7's gain went from 2.21 to 2.35 (XP37, XP47 in `band_dac`), which gives 6.12 % on the lowered rail and 8.90 % on the full rail, while band 0's bottom at ff keeps 6.43 and 7.35 %.

## Seeding every node of a sweep did not shorten it

Every sweep point spends about half of its CPU finding its operating point, because direct Newton fails and gmin and often source stepping follow. A scratch run of five band-4 points at ss and -40 °C, seeded with every node voltage of the first point's transient start (ngspice `wrnodev`), found its operating points in 5 s instead of 36 s with the same frequencies within 1e-7. On the whole `osc` sweep at ss, seeded from band 0, it saved nothing: 36 of 40 points at -40 °C and 34 of 40 at 125 °C still went into gmin stepping, and the analysis took 484 and 372 s against 482 and 366 s unseeded. A seed taken at band 3 itself found no operating point. The change was not taken in.

## Duty error of ck under mismatch

On the serializer's single-ended rising edges, the `iq` bench read 4.23°, 4.96° and 4.41° at tt, ss and ff, with sample 14 the worst at every corner. The σ of `ck` duty was 0.81 to 0.90 %, and each 1 % of duty gives 1.8° of alternating spacing error. Runs with mismatch in one group at a time (tt, N = 18, eight seeds) put most of it in the duty buffers: input pair 0.51 %, P mirrors 0.27 %, delay cells 0.26 %, N4 and N5 0.16 %, output inverters 0.12 %. The kit skips the random draws of a device with `mm_ok=0`, so each group got draws of its own σ but not sample 14's own, and these shares are statistical. The control-path change did not cause sample 14: with the tails back on `vbn` and the same draws it reads 52.26 % and 4.37°, because the kit draws mismatch in netlist order and the change added devices ahead of the buffers. The input pair loads the ring nodes, so larger devices alone could not bring σ near 0.35 %. A trim pair in each duty buffer now compares RC averages of `ck` and `ckb`, so the duty closes on the trim pair's offset. The worst of 48 is 2.54° (ss), and duty σ is 0.29 to 0.43 %.

## The duty trim stopped the operating point

With the ring held off balance in the operating point, `ck` and `ckb` sit at the rails, so their averages drive both trim pairs to one side. The transient operating point then failed at `xbias.pb` in 4 of 24 `iq` samples. Every bench that holds the ring now also holds both averages at mid supply, which cleared it. The whole-loop decks, which hold only the filter, and the jitter bench's kick transient, which holds nothing, failed the same way at `xbias.pb` (`signoff sim ... loop --corner tt` on commit c1a791b, and the jitter points at tt and ff of the sign-off run of f3842e6, which was stopped). The loop's preset and the kick transient now hold both averages by `.ic`, and the frozen-state noise runs hold them with sources at mid supply, where the running ring keeps them.

## The ff kick transient fell into the transient start

In the sign-off run of commit 2d54886 the `jitter` point at ff ran its kick transient for over 28 CPU minutes where tt and ss took about 9. Run alone for 3 ns, the same deck went through gmin and source stepping into ngspice's transient start, even with the duty trim's averages held at mid supply and with the `xbias.pb` nodeset. With both rings also held off balance by `.ic`, as the oscillator sweep holds its ring, it found its operating point at once. Both rings are held alike, so the kicked ring and its copy still start in step. The run was stopped, and the change has not had a whole sign-off run yet.


## Decoded loop controls pulsed at a state change

`div_rstb`, `preset` and `cp_en` were gate decodes of the sequencer's 3-bit state. LOCKED to ACQUIRE flips all three bits, and on the Yosys netlist OpenSTA showed `div_rstb` low for 75 to 150 ps and `preset` high for about 100 ps, enough to reset `divn` at some clock phases. The three controls and `error` are now flip-flops loaded from the next state, and `make logic-netlist` checks that every output to the analog blocks comes from a flip-flop.

## STATUS showed lock during a reference outage

STATUS bit 0 read the registered lock, which cannot fall while the reference is stopped, so it read 0x01 while the `lock` pin read 0. Bit 0 is now the `lock` output, and the reference-lost bit also reads the feedback domain's watchdog flag, so STATUS reads 0x04 during the outage.

## Band 7 ended in error with its lock point in the hysteresis

Closing the loop from `vmid` overshoots. At ss and 125 °C with band 7 aimed just above the comparator's release point, `vctrl` rose past the trip point and settled in lock 4 mV above the release point, so `win_hi` stayed set and the search ended in `error` on a reachable target. An end band with its flag set now settles again and takes one closed-loop count, and only a count that misses ends in `error`.

## Unreachable cases locked outside the window

With the end-band count, the `unreachable_high` and `unreachable_low` cases locked with `drift` instead of ending in error, because their targets, 15 % beyond the window edges, were within reach of the ring with `vctrl` outside the window. They now aim 15 % beyond band 7 at the supply and band 0 at ground.

## The logic bench let behavioural edits through

The review found 11 of 32 RTL edits that the bench passed, among them lock after one window, inexact counts taken as exact and `clear` keeping `drift`. Cases now run `fb` 1.5 % and 3.2 % fast from reset, 129 counts a try, a chattering window, and check the lock time, `clear`, the loop controls through a reference loss and STATUS during it. The crossing edits, which RTL simulation cannot see, are caught on the synthesised netlist.

## div2 started in a false state in the ss kick transient

In the sign-off run of commit e4dee02 the `jitter` point at ss stopped at the divider stage with no `ti` edge. With both rings held off balance in the operating point and `rstb` high from the start, `div2` at ss and 125 °C ran in a false state: `i` and `q` followed `ck` at the ring's rate with half the swing (0.62 to 1.18 V and 0 to 0.50 V), for the whole 111 ns, so `divn` saw nothing. The impulse sensitivity itself was read from the rings alone and looked sound. The kick transient now holds the dividers' reset for the first 2 ns, as the logic does after power-up, and `div2` divides from there (`signoff sim signoff/hopquad.toml jitter --corner ss` on commit 4eed480, 8.85 ps). The state holds once entered, and the logic's loss-of-lock path does not reset the dividers, so the circuit keeps this open (`div2_false_state`).

## Verdict edits passed the tests

A review applied 39 edits of the bench code to a copy and ran the tests. Among those that passed unnoticed were a weakened ring-count check, step and `iq` frequency tolerances ten times wider, `kf_limits` with its ends swapped or reading one band, `lock_verdict` with `abs()`, `check_currents` and the monitor error picking the worst by signed value, and `lock_time_case` running only its fast start. The tests gave these verdicts equal values, one band or one sign, so the edits changed no answer. `tests/test_verdicts.py` now feeds each verdict unequal values in both orders, and `tests/test_verdict_edits.py` applies each edit to a copy of the package and requires those tests to fail. The verdicts themselves were right.

## A corner of another name stopped every bench

A configuration with one more corner stopped each bench with `KeyError`, because the benches looked the corner's name up in the table of tt, ss and ff. They now take process, supply, temperature and the passive corners from the variables that signoff exports, and the table only when run by hand at tt, ss or ff. An unknown name without those variables fails with the names of the missing ones.

## Operating points failed at xbias.pb at a corner outside the three

At a corner outside CI's three, two `osc` points stopped on "Timestep too small" at `xbias.pb` in their initial point, though the `bias` testbench started there and the points converged with the `xbias.pb` nodeset 50 to 150 mV lower. The operating point, not the circuit, failed. A point without an operating point now runs again alone on a ladder of nodesets (50, 100 and 150 mV lower first, then 50 and 100 mV higher), each with the bench's option sets, in the oscillator sweep and the `iq` bench alike, and fails only when every start fails. In `osc` at `sf_hot` (sf, 1.14 V) and -40 °C, bands 0 and 7 at 0.25 V stopped the same way and each started alone at the next start, the same nodeset without KLU (`signoff sim` with `tests/cases/crossing_corners.toml`, commit 2ec5bf8), and so did band 4 at 1.01 V at `fs_cold` and -40 °C (`make crossing BENCH=osc CROSSING=fs_cold`, commit 07c8cdf).

## make model missed its own header

`make model CORNER=tt TEMP=125` stopped without `build/model/tt_125/header.spice`, because the folder that make passed was relative and ngspice runs inside it. `Setup` now resolves the run folder and signoff's files once, so every path in a deck is absolute.

## The settling run's V-I drove nothing

The settling run listed `vi` among its transistor blocks, but the V-I fed only the band DAC and the replica bias, whose outputs went nowhere, and the behavioural ring read `v(vctrl)`. The V-I's own transfer and dynamics were therefore not in that loop. The ring now follows the V-I's output current through a 0 V sense source, on a curve of frequency against that current. The curve pairs the bench's own sweep frequencies with the current at each swept `vctrl` from a DC run of the settling circuit with the pump off. At tt the lock voltage and K/f came out as before (0.52936 V, 0.5888/V) and the static phase error moved from 43.41 to 43.34 ps.

## The ten-cycle correction held the ring's free drift

The ten-cycle run started where a pump-off probe put the transistor `fb` period within 2e-4 of 20 ns, so the ring could drift up to 4 ps a cycle on its own, and the verdict judged that drift as the loop's correction. At ff a rerun with `cp_en` held low moved 21.2 ps of the printed -40.14 ps. The tolerance is now 2e-5, the probes take a secant step and may run five times, and the drift that the last probe's period predicts is taken off before the correction is judged. The prediction is good to a few ps only. A pump-off rerun of the ten-cycle deck (`make loop-drift`'s command) drifted +1.08, -2.75 and -0.41 ps at tt, ss and ff where the probe predicted +1.12, -1.66 and -3.34 ps, because single `fb` periods scatter by up to 0.3 ps with the reference's timing against the ring. The net corrections are -29.0, -29.8 and -24.7 ps.

## The model's pump gain depended on the step

The model took the pump as its DC current times one gain: for the model rows the gain at the zero-charge point (1.381 at tt and 27 °C), for the loop comparison the mean over the 100 ps step (1.153). The two gains moved the model's bandwidth by 16 %, while their 100 ps transients differed by only 2.53 % of the step, so the comparison with the transistor loop could not tell which gain was right. The pump's net charge a cycle is larger than the DC current gives near lock and falls to the DC slope once one pulse outlasts the other. The model now takes each cycle's charge from a table of charge against skew, measured at 13 skews around the zero-charge point, and every row and every step use that one table.

## The zero-error charge pushed vctrl past the supply

With band 0 at N = 18 the loop rails, and the model's pump still delivered its measured net charge at zero skew (0.88 fC a cycle at tt) at any `vctrl`, so `vctrl` ran to 1.2082 V at 20 µs and 1.2721 V at 100 µs on the earlier `model/nominal.params`. Outside its measured span that charge now follows the pump's up or down current, as the charge from zero skew does, and both fall to zero at the rail they drive toward. The same case now ends at 1.2000 V.

## The jitter bench stopped at a corner outside the three

`make crossing BENCH=jitter CROSSING=sf_hot` found its lock point (band 4 at 0.591 V) and then stopped in the ring's line-sensitivity deck, whose transient operating point failed at `xbias.pb` with "Timestep too small". The nodeset retry ladder serves the oscillator sweep and the `iq` bench, but the jitter bench's own decks, the sensitivity decks and the ripple decks still started once.

Every deck of those benches with a bias core now seeds `xbias.pb` and, when its operating point fails, runs again whole down the oscillator sweep's nodeset ladder (`retry.run_deck`). The rerun at `sf_hot` then passed the sensitivity deck at the second start, without KLU, and stopped in the DC sweep of `divn`'s output stage, whose harness left `clk` floating on the shunts (ngspice named node `xe.clk_mid`). An edge stage without an operating point now runs again with its block's other ports tied to ground, then to vdd, through 100 kΩ. The third run at `sf_hot` went through with `divn` tied to ground, and random jitter was 9.02 ps (schematic). At tt the figure is unchanged, 8.66 ps, because every deck there converges at its first start.

## The ring's layout

These were met while drawing the ring and its blocks, each found by `signoff run` with `--only drc,lvs` on the block alone or on the ring.

- **Off-grid shapes.** The band DAC's first run failed the 5 nm grid on every layer, and the duty buffer's via columns were off it too, because positions were float sums such as the 4.566 µm finger height, and `draw.vias` centres its array and rounds to 1 nm. Each block now snaps its anchors and long via columns to the grid.
- **pSD gaps.** The kit's PMOS extends pSD 0.18 µm past its diffusion, so PMOS devices 0.6 µm apart, and tap columns 0.24 µm from the tap strips, left pSD gaps under 0.31 µm (pSD.b). The DAC draws one pSD box over each PMOS row, the duty buffer spaces separate devices 0.7 µm and joins each tap column to its strips with pSD.
- **Minimum metal area.** Lone via landings on gate contacts and short bands were under the minimum area (M1.d, M2.d). The landings are larger now.
- **Overlapping tap PCells.** Where a tap column overlapped a rail's tap, their contacts merged into bars (CntB.a, CntB.b, M1.c1). The taps are kept apart and joined on Metal1.
- **nBuLay notches.** Every `ntap1` draws nBuLay 0.24 µm around its diffusion, so a well-tap column ending 1.1 µm below the rail's tap left an NBL.b notch, and NMOS diffusion must stay 1 µm from it. Columns stop 2.1 µm short, and the duty buffer's well strip sits 1 µm above its last substrate strip.
- **Gate contacts on the outer fingers.** The poly bar that joins the delay cell's fingers stopped at the outer fingers, which left 0.05 µm of poly around their contacts (Cnt.d). The bar runs 0.1 µm further.
- **MIM plates.** The 25 µm `cmim` draws its TopMetal1 about 0.5 µm inside the plate, so a strap started 0.1 µm inside left a slot under TM1.b and an open top plate in LVS; straps start 5 µm inside. Four 58 µm filter plates 1 µm apart left TopMetal1 slots too narrow, so one TopMetal1 box covers all four top plates, which are all `vbnf`. A plate's Metal5 and TopMetal1 reach Metal3 only through Metal4, so the replica bias has six small Metal4 landings, against the rule that a block leaves Metal4 to the top; the ring keeps its own Metal4 off them.
- **Vias on vias.** The replica's rails carry their own Via3, and the ring's via array on the same rail at another pitch overlapped them (V3.a, V3.b, 248 each). The ring places vias only where a pin has none of the block's Metal4.
- **Unequal outputs.** At first extraction `outn` sat next to the tail bus and `outp` next to `vbnf`, and the `a` return ran 0.55 µm above the cells' vdd, so the phases of a stage differed by up to 6 fF. The tail bus now runs between the outputs and the returns run 2 µm above vdd, which leaves 33.5 against 33.9 fF.
- **Fixed-line legs from one finger.** The band DAC's `ibias`-side legs (XP2, XP40 to XP47) have widths that no finger of 0.35 µm or more divides within LVS's 1 %, so they keep the schematic's own finger widths, in one row with XP2 in the middle.
- **The extracted ring is slow and unequal.** The extracted ring runs about 10 % below its schematic at tt and 125 °C, and at ss a sweep point ran only three full cycles in its window, so `ring_coverage` is not measured there. The returns `a` and `ab` from the third cell to the first carry 77 to 78.5 fF of wiring, 29 fF of it between them, against 33.5 fF on `b` and `c` and the 9 to 15.6 fF that the schematic estimated. It stays open (`ring_layout`, `ring:spec:ring_coverage`): the ring needs equal and shorter stage wiring, and the speed it lost, before it goes back into the loop.

## The ring's stacked floorplan

These were met while redrawing the ring in rows, with cell 2 under cells 3 and 1 and the duty buffers above them, and each was found by `signoff run signoff/ring.toml --only drc,lvs,pex` or by `make ring-wiring`.

- **Merged Via4 arrays.** The `vbp` feed met the replica's pin at 38.85 µm and the flipped cells' pin at 39.32 µm, and the two Via4 arrays overlapped into vias of the wrong size (V4.a, 2). A Metal5 vertical now puts one array over heights closer than a landing and 0.3 µm.
- **`a` and `ab` heavier than the other nodes.** With every stage wire at 30 to 50 µm, `a` and `ab` still carry 44.9 and 46.3 fF against 31.8 to 33.5 fF on `b` and `c`, 45 % apart, because they also climb about 35 µm to both buffers' inputs and take the buffers' input wiring. Moving their tracks and trunks apart changed their coupling by less than 1 fF. Metal4 trim fingers on `b` and `c` brought the six nodes within 8.7 % but cost about 4 % of speed (band 4 at mid supply, tt and 27 °C, extracted: 903.3 MHz without the fingers on commit cb0359b, 864.8 MHz with them on 0b8cdbe), so the fingers were taken out again and the spread stays open until the buffers' inputs sit beside cell 3.
- **`ckpre` and `ckbpre` still coupled.** Their tracks over the buffers now run 6.9 µm apart, but the coupling between them went from 6.8 to 6.9 fF, so the top's wiring holds little of it. The rest lies in the duty buffers' own pins and wiring, which were not measured on their own.

## The drawn duty buffers ran at a third of the ring

At ss and 125 °C the extracted ring in band 7 ran at 1009.5 to 1009.9 MHz at 0.85 V and 1017.8 to 1018.1 MHz at 0.89 V (vdd - 0.25 V), while `ck` ran at exactly a third, 336.5 to 336.6 and 339.3 to 339.4 MHz, from both rails of `ckavg` and from mid supply (`make duty-start` on commit 96092df, extracted ring with the schematic bias, V-I and `div2`). The cross pair between the buffers (XN8 and XP8, 2.96 and 4.48 µm) was 0.74 of the first inverter, so the two pairs formed a latch that the first inverters could flip only on every third edge of `mid` at that speed. The pair is now 0.35 of the first inverter (1.4 and 2.12 µm, four fingers each), and the same run on the circuits and layout of commit 6d0ddb9 reads `ck` within 0.06 % of the ring at all six points (1009.7 to 1010.0 MHz at 0.85 V, 1017.9 to 1018.2 MHz at 0.89 V). The weaker pair averages less of the two outputs' edges, so the schematic's `ck` duty moved from 49.96, 50.43 and 49.65 % to 50.53, 51.48 and 49.91 % at tt, ss and ff (band 3 at mid supply, the zero-step run of `make duty-trim`, on the circuits of commits 96092df and 6d0ddb9), and the trim's loop gain from 2.37, 2.24 and 2.74 to 2.35, 2.07 and 2.79. At ff the new zero-step run failed the bench's own settling check, its two half windows 0.054 % apart against 0.05 %.

The narrower fingers left the drain strips of the drawn pair under the minimum Metal1 area (M1.d) and, at 0.3 µm, too close to the gate contacts (M1.b). The fingers are 0.35 and 0.53 µm, and a drain strip of a finger under 0.6 µm runs below its diffusion.

## The start runs lost their operating point

Two faults stopped the first start runs on the extracted ring at ss. With the ring kicked against the clock state that rail averages hold (`ckavg` at vdd, `a` above `ab`), the operating point failed and ngspice's transient start ran for more than 18 CPU minutes before it was stopped. The ring is now kicked toward that state (`a` below `ab` when `ckavg` starts at vdd). The same deck with the `xbias.pb` nodeset written as 0.59 V instead of `{vdd-0.55}` also lost its operating point from the low rail, although both are the same value, and why is not known. The duty runs keep the seed as an expression of vdd. At ff and -40 °C the duty-trim deck found no operating point with KLU and the 1 TΩ shunts together in its -60 mV run on the old buffer, so it walks the oscillator sweep's ladder of starts, and the next start converged.

## The drawn duty buffers stop at the top of band 7 when hot

This is open. On the stacked ring the `ringosc` bench finds `ck` stopping in band 7 at 125 °C once the duty trim has settled: at ss and 0.89 V the ring runs at 1085 MHz and `ck` runs 13 cycles from 8 to 20 ns but none from 28 to 40 ns, at tt and 0.95 V (1314 MHz) it stops from one rail of the averages, and at ff and 1.01 V (1548 MHz) it runs 2 to 6 cycles in 12 ns.

The extracted ring of commit 6437659 at ss, 125 °C and 0.89 V, started from `ckavg` at 0 and run for 60 ns (the `duty-start` deck with the buffers' inner nodes saved), shows where it happens. The input pair moves `left` and `right` by only 0.08 V. `mid` swings 0.53 to 0.94 V at 8 ns, 0.64 to 0.91 V at 28 ns and 0.68 to 0.91 V from 48 ns on, and `ckpre` follows with less and less swing (0 to 0.84 V, then 0.01 to 0.57 V), so `ck` stays between 0.98 and 1.14 V from 40 ns on. `ckavg` and `ckbavg` rise together from 0.72 to 1.10 V, within 5 mV of each other, so the trim, which steers on their difference, has nothing to correct. The other buffer stops the same way, and both clocks sit high. At tt and 125 °C (0.95 V, 1314 MHz) the same run stops by 48 ns. `make duty-start` on commit 044b3b5 (the circuits and layout of 6437659) reads no `ck` cycle from 40 to 60 ns at any of its 32 points, from all four starts, at 0.85 V and 0.89 V at ss (1075.7 to 1085.4 MHz), at 0.85 to 0.95 V at tt (1282.2 to 1314.1 MHz) and at 0.85 to 1.01 V at ff (1485.5 to 1549.4 MHz), all at 125 °C. It took 3.3, 5.4 and 5.0 CPU minutes at ss, tt and ff.

The likely cause is the pole of the N4 diode. Above it N5 passes about the mean of the right branch's current while P3 follows the left branch edge by edge, and through the square law the mean of P3's current is the larger. `mid` has no DC level of its own, so it rises until P3 leaves saturation. Both buffers err the same way, which the difference of the averages can't see. The runs below support this but do not prove it, and why `mid` creeps up over some 40 ns was not examined.

Each variant below was run with the same deck on an edited copy of the finger-merged extracted netlist, so no make target reproduces it. The 9:8 row with N7 at 3.6 µm was drawn and extracted, and the others change only the netlist.

| Variant | ss, 125 °C, from `ckavg` at 0 | ss, 125 °C, against the ring | ss, -40 °C, against the ring |
|---|---|---|---|
| As drawn | stops, `mid` 0.68 to 0.91 V | not run | not run |
| N5 9:8 against N4 | follows, `ckavg` 0.588 V | not run | not run |
| N5 9:8, N7 3.6 µm | follows | a third (361.3 MHz) | a third (401.6 MHz) |
| N5 10:8 against N4 | a third (361.6 MHz) | not run | not run |
| N5 17:16, N7 3.6 µm | not run | a third (361.3 MHz) | not run |
| 40 kΩ from `own` to `mid` | follows, `ckavg` 0.736 V | not run | not run |
| N5 9:8, N7 3.6 µm, trim tail halved | not run | follows | not run |
| N4 and N5 at 0.5 µm length | follows, `ckavg` 0.615 V | follows | follows |

"Against the ring" is the start that `ringosc` uses for a rail of the averages (`a` at vdd, `ab` at vdd/2, `ckavg` at vdd, `ckbavg` at 0). The first `duty-start` runs kicked the ring the other way and missed the third state of the 9:8 mirror, which `signoff sim -j 2 --out build/sim_ringosc signoff/ring.toml ringosc --corner ss` found at both temperature ends. `duty-start` now also starts against the ring, merges the extracted fingers, and runs tt and ff at 125 °C as well as ss.

None of these is in the circuit. The drawn 9:8 mirror with N7 at 3.6 µm followed from the other three starts of `duty-start` at ss, tt and ff at 125 °C (up to 1548.5 MHz), with `ck` duties of 49.71, 50.43 and 49.14 % and trim gains of 2.65, 2.47 and 2.90 from `duty-trim`, but it takes the third state from the fourth. The shorter mirror follows from every start that was run, but it lowers the trim's loop gain at ss to 1.93 (`duty-trim` on a schematic copy: duties 49.98, 50.53 and 49.58 % and gains 2.13, 1.93 and 2.54 at tt, ss and ff, against 50.53, 51.48 and 49.91 % and 2.35, 2.07 and 2.80 on commit 6437659), and its shorter, lower-overdrive N4 and N5 match worse, so the quadrature error must be measured again with mismatch before it is taken. The trim's loop gain and its pull toward the third state both grow with the trim's tail, so the two must be traded there.

## The narrowed cross pair stopped the loop's correction at ss

With the duty buffers' cross pair at 0.35 of the first inverter, the `loop` bench's ten-cycle transistor run at ss and 125 °C (N = 20, ring at 1000 MHz) corrected +1.32 ps where it must correct about -30 ps, so `lock_corners`, `reference_spur` and `model_agreement` at ss had no value in the clean-clone run of commit 554eb8d. `ck` still counted the ring's 220 cycles exactly. Runs of the same bench at ss on copies of the tree located the cause: with the V-I's old tap string the run still failed (+0.92 ps), and with the old cross pair it corrected -29.76 ps. The likely mechanism is the one the drawn buffers show when hot, a slow creep of the buffer's delay as `mid` and the averages move, which the one-period drift probe does not see, but this was not measured. The pair was taken back to its drawn width, and the one-third state that it removed is open again.

## The ff settling probe stopped on every pair of the ladder

In the clean-clone run of commit 81d54ec the `loop` bench's settling probe at ff stopped with "Timestep too small" at `xbias.pb`, 19.9 ns in, at the first `fb` edge, under both option sets at 400 and at 200 ps. The same probe deck, run by hand, ran through with a 100 ps limit, without KLU, or with a 1e11 Ω shunt, and it still stopped without the finger merge, so the merge is not its cause. The run of 554eb8d had passed the same stage, and its circuits differed only in the duty buffers' cross pair, which changes the behavioural ring's fit. The ladder now ends on a 100 ps limit with both option sets.
