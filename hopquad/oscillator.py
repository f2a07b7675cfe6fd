"""Oscillator runs: the V-I and ring with the loads they see in the loop."""

from . import measure, spice

CHAIN = """\
* bias and oscillator
xbias ib_cp ib_vi ib_ring ib_cmp ib_mon vdd 0 bias
xvi vctrl ib_vi iin vdd 0 vi
xring iin ib_ring band2 band1 band0 ck ckb vdd 0 ring

* loads as in the loop
xwin vctrl ib_cmp vmid hi lo vdd 0 wincomp
xdiv2 ck ckb rstb i ib q qb ti tib tq tqb vdd 0 div2
xiq i ib q qb out_i out_ib out_q out_qb vdd 0 iq_driver
xdivn ti nsel1 nsel0 rstb fb vdd 0 divn
xmon ti tib tq tqb 0 0 vdd 0 0 0 0 0 cmp ib_mon vdd 0 monitor
xload_i out_i load_i vload 0 vload 0 sg13g2_inv_8
xload_ib out_ib load_ib vload 0 vload 0 sg13g2_inv_8
xload_q out_q load_q vload 0 vload 0 sg13g2_inv_8
xload_qb out_qb load_qb vload 0 vload 0 sg13g2_inv_8
Cw_out_i out_i 0 20f
Cw_out_ib out_ib 0 20f
Cw_out_q out_q 0 20f
Cw_out_qb out_qb 0 20f
Cw_vctrl vctrl 0 20f
Cw_iin iin 0 10f
Cw_fb fb 0 15f
Rcp_bias ib_cp vdd 10k

* supplies and controls
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 1
Vload vload 0 {vdd}
Vcontrol vcontrol 0 0.6
Rcontrol vcontrol vctrl 1k
Vband2 band2 0 0
Vband1 band1 0 0
Vband0 band0 0 0
Vnsel1 nsel1 0 0
Vnsel0 nsel0 0 {vdd}
Vrstb rstb 0 {vdd}
"""

SETTLE_NS = 15.0
SPAN_NS = 30.0


def deck(setup, points, prefix, header=None):
    """One deck that runs each (band, vctrl) point and writes ck to a file."""
    lines = ["* oscillator sweep", setup.includes(header), CHAIN,
             ".option method=trap", ".control", "set wr_singlescale", "set wr_vecnames"]
    for index, (band, vctrl) in enumerate(points):
        for bit in range(3):
            level = setup.vdd if (band >> bit) & 1 else 0.0
            lines.append(f"alter vband{bit} dc={level}")
        lines.append(f"alter vcontrol dc={vctrl:.5f}")
        lines.append(f"tran 20p {SPAN_NS}n 0 20p")
        lines.append(f"wrdata {prefix}_{index}.txt v(ck)")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def frequency(path, vdd):
    """Mean frequency of ck after start-up, or 0 when it doesn't oscillate."""
    table = measure.read_table(path)
    time, ck = table["time"], table["v(ck)"]
    late = time >= SETTLE_NS * 1e-9
    swing = ck[late].max() - ck[late].min()
    rising = measure.edges(time[late], ck[late], vdd / 2, "rise")
    if swing < 0.8 * vdd or len(rising) < 6:
        return 0.0
    return (len(rising) - 1) / (rising[-1] - rising[0])


def sweep(setup, points, name, header=None):
    """Frequencies in Hz of the (band, vctrl) points, in order."""
    log = spice.run(deck(setup, points, name, header), setup.dir, name)
    result = []
    for index in range(len(points)):
        result.append(frequency(setup.dir / f"{name}_{index}.txt", setup.vdd))
    return result, log
