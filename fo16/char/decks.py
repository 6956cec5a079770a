"""ngspice decks for the characteriser: one per table, and one for the static states of a cell."""

SENTINEL = -1e30
LIGHTEST = 0.5e-15
FIRST_PROBE = 50e-15
TARGET_SLEW = 1.5e-9
SLEWS = [round(0.01e-9 * 150 ** (k / 6), 15) for k in range(7)]
MAX_STEP = 1e-11
LEAST_STEP = 1e-12
START = 1e-10
GUARD = 2e-11
PROBE_WINDOW = 2e-8
SECANT_STEPS = 3


def node(port):
    return {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}.get(port, f"n_{port.lower()}")


def header(title, corner, netlist, ports, cell):
    return [
        f"* {title}, written by fo16/char",
        f'.lib "{corner.models}" {corner.process}',
        f'.include "{netlist}"',
        f".temp {corner.temp:g}",
        f"vpwr vpwr 0 {corner.vdd:g}",
        "vgnd vgnd 0 0",
        f"xdut {' '.join(node(port) for port in ports)} {cell}",
    ]


def rounded(name, digits):
    """ngspice lines that round a scalar to a number of significant digits."""
    return [f"let e_ = floor(log10({name})) - {digits - 1}", f"let {name} = floor({name} / 10^e_ + 0.5) * 10^e_"]


def measures(arc, vdd):
    """meas lines for both edges: the input rises at t1 (edge a) and falls at t2 (edge b)."""
    rising_a = arc.sense == "positive_unate"
    inp, out = node(arc.pin), node(arc.output)
    mid, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    lines = []
    for edge, start, stop, input_way, output_rises in (("a", "t1", "t1end", "rise", rising_a), ("b", "t2", "tstop", "fall", not rising_a)):
        way = "rise" if output_rises else "fall"
        first, second = (low, high) if output_rises else (high, low)
        lines += [
            f"meas tran d_{edge} trig v({inp}) val={mid:g} td=$&{start} {input_way}=1 targ v({out}) val={mid:g} td=$&{start} {way}=1",
            f"meas tran s_{edge} trig v({out}) val={first:g} td=$&{start} {way}=1 targ v({out}) val={second:g} td=$&{start} {way}=1",
            f"meas tran qin_{edge} integ i(vin) from=$&{start} to=$&{stop}",
            f"meas tran qpwr_{edge} integ i(vpwr) from=$&{start} to=$&{stop}",
            f"meas tran ipwr_{edge} find i(vpwr) at=$&{stop}",
            f"meas tran vend_{edge} find v({out}) at=$&{stop}",
        ]
    return lines


NAMES = [f"{kind}_{edge}" for edge in "ab" for kind in ("d", "s", "qin", "qpwr", "ipwr", "vend")]


def slower_slew():
    """s_got, in the constant plot: the slower of the two output edges' slews; the transient is dropped."""
    return ["setplot const", "let slew_one = {$lastplot}.s_a", "let slew_two = {$lastplot}.s_b", "let s_got = slew_one",
            "if slew_two > slew_one", "  let s_got = slew_two", "end", "destroy $lastplot"]


def time_step(with_load=True):
    """The largest time step, tmax: a tenth of the output slew that the load predicts and an eighth of the
    input ramp, within 1 to 10 ps. Light loads and fast inputs give edges of a few ps, which a 10 ps step
    would cut across."""
    lines = [f"let tmax = {TARGET_SLEW:g} * load / cmax / 10", "if tmax > tr / 8", "  let tmax = tr / 8", "end"] if with_load else ["let tmax = tr / 8"]
    return lines + [f"if tmax > {MAX_STEP:g}", f"  let tmax = {MAX_STEP:g}", "end", f"if tmax < {LEAST_STEP:g}", f"  let tmax = {LEAST_STEP:g}", "end"]


def point(arc, vdd, tag, window):
    """One transient: the input rises and falls once with the slew and load that are set."""
    return [
        "setplot const",
        "let tr = slew / 0.6",
        f"let window = {window}",
        f"let t1 = {START:g}",
        # Each window ends a guard before the next edge, whose first currents would spill into it.
        f"let t1end = t1 + tr + window",
        f"let t2 = t1end + {GUARD:g}",
        "let tstop = t2 + tr + window",
        f"let tend = tstop + {GUARD:g}",
        *time_step(),
        "let pw = t2 - t1 - tr",
        f"alter @vin[pulse] = [ 0 {vdd:g} $&t1 $&tr $&tr $&pw 1 ]",
        "alter cload = $&load",
        "tran 1p $&tend 0 $&tmax",
        "set lastplot = $curplot",
        *(f"let {name} = {SENTINEL:g}" for name in NAMES),
        *measures(arc, vdd),
        f"echo RESULT {tag} slew=$&slew load=$&load t1=$&t1 t1end=$&t1end t2=$&t2 tstop=$&tstop " + " ".join(f"{name}=$&{name}" for name in NAMES),
        *slower_slew(),
    ]


def probe(point_lines):
    """A point of the load search, which stops the run when the output makes no edge to measure."""
    return [*point_lines, "if s_got < 0", "  echo NOEDGE $&load", "  quit", "end"]


# Each edge is given seven times the slew that the load search predicts for its load, so that it settles
# and the current at the end of its window is the standing one.
WINDOW = f"3e-10 + tr + 7 * (s_light + (target - s_light) * (load - {LIGHTEST:g}) / (cmax - {LIGHTEST:g}))"
GRID = ["foreach i 0 1 2 3 4 5 6", "foreach j 0 1 2 3 4 5 6", "setplot const", "let slew = slew$i", "let load = load$j"]


def load_search(point_lines):
    """The control lines up to the 7 by 7 grid: the load at which the slower output edge reaches 1.5 ns,
    found by two probes and secant steps, and the load axis from it. point_lines() gives one probe."""
    control = ["set num_threads=1", f"let target = {TARGET_SLEW:g}"]
    control += [f"let slew{k} = {slew:g}" for k, slew in enumerate(SLEWS)]
    control.append(f"let cmax = {FIRST_PROBE:g}")
    control += ["let slew = slew0", f"let load = {LIGHTEST:g}", *probe(point_lines())]
    # The search's names must differ from the measures', since let writes to a vector of the same name in any plot.
    control += ["let load_low = load", "let slew_low = s_got", "if slew_low > target", "  echo TOOSLOW $&slew_low", "  quit", "end"]
    control += [f"let load = {FIRST_PROBE:g}", *probe(point_lines()), "let load_high = load", "let slew_high = s_got"]
    for _ in range(SECANT_STEPS):
        control += ["if abs(slew_high - target) > 1e-4 * target",
                    "let load = load_high + (target - slew_high) * (load_high - load_low) / (slew_high - slew_low)",
                    "let load_low = load_high", "let slew_low = slew_high",
                    *probe(point_lines()), "let load_high = load", "let slew_high = s_got", "end"]
    control += ["let cmax = load_high", *rounded("cmax", 3)]
    control += [f"let load = {LIGHTEST:g}", *probe(point_lines()), "let s_light = s_got"]
    control += ["let load = cmax", *probe(point_lines()), "let s_heavy = s_got"]
    control += ["echo LOADSEARCH cmax=$&cmax s_light=$&s_light s_heavy=$&s_heavy"]
    for k in range(7):
        control += [f"let load{k} = {LIGHTEST:g} * (cmax / {LIGHTEST:g})^({k} / 6)", *rounded(f"load{k}", 4)]
    return control


def table_deck(cell, arc, corner, netlist, ports, outputs):
    """Search the load at which the slower output edge reaches 1.5 ns, then run the 7 by 7 table."""
    lines = header(f"{cell} {arc.pin} to {arc.output} at {corner.name}", corner, netlist, ports, cell)
    lines.append(f"vin {node(arc.pin)} 0 pulse(0 {corner.vdd:g} {START:g} 10p 10p 1n 1)")
    lines += [f"vside_{pin.lower()} {node(pin)} 0 {corner.vdd * level:g}" for pin, level in arc.side]
    lines.append(f"cload {node(arc.output)} 0 {LIGHTEST:g}")
    lines += [f"cidle_{pin.lower()} {node(pin)} 0 {LIGHTEST:g}" for pin in outputs if pin != arc.output]

    control = load_search(lambda: point(arc, corner.vdd, "probe", PROBE_WINDOW))
    control += GRID + point(arc, corner.vdd, "table $i $j", WINDOW)
    control += ["end", "end", "echo DONE"]
    return "\n".join([*lines, ".control", *control, ".endc", ".end", ""])


def static_deck(cell, corner, netlist, ports, inputs, outputs, states):
    """The DC operating point of each input state: supply power and output levels."""
    lines = header(f"{cell} static states at {corner.name}", corner, netlist, ports, cell)
    lines += [f"vin_{pin.lower()} {node(pin)} 0 0" for pin in inputs]
    control = ["set num_threads=1", "option gmin=1e-15"]
    for index, state in enumerate(states):
        control += [f"alter vin_{pin.lower()} dc = {corner.vdd * level:g}" for pin, level in zip(inputs, state)]
        # Every source stands at 0 or at the supply, so the power is the supply times the current that returns
        # through the sources at 0. A current read at the supply can be lost in rounding: the kit's diodes
        # have a series resistance under a nanoohm, which turns one step of 1.8 V into 0.5 uA.
        power = f"{corner.vdd:g} * (" + " + ".join(["i(vgnd)"] + [f"i(vin_{pin.lower()})" for pin, level in zip(inputs, state) if not level]) + ")"
        control += ["op", f"let power = {power}", *(f"let out_{pin.lower()} = v({node(pin)})" for pin in outputs)]
        control.append(f"echo STATE {index} power=$&power " + " ".join(f"{pin}=$&out_{pin.lower()}" for pin in outputs))
        control.append("destroy all")
    control.append("echo DONE")
    return "\n".join([*lines, ".control", *control, ".endc", ".end", ""])


# Three-state outputs

PULL_MODEL = ".model pull_switch sw vt=0.5 vh=0 ron=100 roff=1e15"
PULL_TIME = 1.5e-9
QUICK = 2e-11
HOLD_OHMS = 1.0


def pwl(points):
    """The vector that alter takes for a PWL source, from (time, value) pairs that must rise in time."""
    return "[ " + " ".join(f"{time} {value}" for time, value in points) + " ]"


def levels(arc, vdd):
    """(off, on) input voltages of the enable pin."""
    floats_high = arc.sense == "negative_unate"
    return (vdd, 0.0) if floats_high else (0.0, vdd)


def enable_point(arc, vdd, tag, window):
    """The pin enables the output twice: first with the data that drives it high (edge a), from a low start,
    then with the data that drives it low (edge b), from a high start. Each start is set by a pull switch."""
    off, on = levels(arc, vdd)
    way = "fall" if on < off else "rise"
    pin, out, mid = node(arc.pin), node(arc.output), vdd / 2
    lines = [
        "setplot const",
        "let tr = slew / 0.6",
        f"let window = {window}",
        f"let t1 = {START:g}",
        "let t1end = t1 + tr + window",
        f"let t2 = t1end + {GUARD:g}",
        "let t3 = t2 + tr + 2e-10",
        f"let t4 = t3 + {PULL_TIME:g}",
        "let tstop = t4 + tr + window",
        f"let tend = tstop + {GUARD:g}",
        *time_step(),
        "let t1r = t1 + tr",
        "let t2r = t2 + tr",
        "let t4r = t4 + tr",
        f"let t3q = t3 + {QUICK:g}",
        "let t1p = t1 - 2e-11",
        "let t1q = t1 - 1e-11",
        "let t3a = t3 + 3e-10",
        "let t3b = t3 + 3.1e-10",
        "let t4p = t4 - 2e-11",
        "let t4q = t4 - 1e-11",
        f"alter @vin[pwl] = [ 0 {off:g} $&t1 {off:g} $&t1r {on:g} $&t2 {on:g} $&t2r {off:g} $&t4 {off:g} $&t4r {on:g} 1 {on:g} ]",
        *(f"alter @vside_{name.lower()}[pwl] = [ 0 {vdd * high:g} $&t3 {vdd * high:g} $&t3q {vdd * low:g} 1 {vdd * low:g} ]"
          for (name, high), (_, low) in zip(arc.rising, arc.falling)),
        "alter @vpull_low[pwl] = [ 0 1 $&t1p 1 $&t1q 0 1 0 ]",
        "alter @vpull_high[pwl] = [ 0 0 $&t3a 0 $&t3b 1 $&t4p 1 $&t4q 0 1 0 ]",
        "alter cload = $&load",
        "tran 1p $&tend 0 $&tmax",
        "set lastplot = $curplot",
        *(f"let {name} = {SENTINEL:g}" for name in ENABLE_NAMES),
        f"meas tran d_a trig v({pin}) val={mid:g} td=$&t1 {way}=1 targ v({out}) val={mid:g} td=$&t1 rise=1",
        f"meas tran s_a trig v({out}) val={0.2 * vdd:g} td=$&t1 rise=1 targ v({out}) val={0.8 * vdd:g} td=$&t1 rise=1",
        f"meas tran vend_a find v({out}) at=$&t1end",
        f"meas tran d_b trig v({pin}) val={mid:g} td=$&t4 {way}=1 targ v({out}) val={mid:g} td=$&t4 fall=1",
        f"meas tran s_b trig v({out}) val={0.8 * vdd:g} td=$&t4 fall=1 targ v({out}) val={0.2 * vdd:g} td=$&t4 fall=1",
        f"meas tran vend_b find v({out}) at=$&tstop",
        "meas tran q_on integ i(vin) from=$&t1 to=$&t1end",
        "meas tran q_off integ i(vin) from=$&t2 to=$&t3",
        f"echo RESULT {tag} slew=$&slew load=$&load " + " ".join(f"{name}=$&{name}" for name in ENABLE_NAMES),
        *slower_slew(),
    ]
    return lines


ENABLE_NAMES = ["d_a", "s_a", "vend_a", "d_b", "s_b", "vend_b", "q_on", "q_off"]
DISABLE_NAMES = ["tpin_a", "tcur_a", "ion_a", "tpin_b", "tcur_b", "ion_b"]


def disable_point(arc, vdd, tag):
    """The output is held at mid-supply through a sense source while it drives high (edge a) and then low
    (edge b), and the pin disables it each time. The disable time runs from the pin's 50% point to the moment
    the driver's current falls below a tenth of its value before the edge. Holding the output still keeps
    the charging of its own capacitance out of that current."""
    off, on = levels(arc, vdd)
    to_off = "rise" if off > on else "fall"
    pin, mid = node(arc.pin), vdd / 2
    lines = [
        "setplot const",
        "let tr = slew / 0.6",
        f"let t1 = {START:g} + 3e-10",
        "let t1end = t1 + tr + 1e-9",
        "let t2 = t1end + 1e-10",
        "let t3 = t2 + tr + 1e-9",
        "let tstop = t3 + tr + 1e-9",
        f"let tend = tstop + {GUARD:g}",
        *time_step(with_load=False),
        "let t1r = t1 + tr",
        "let t2r = t2 + tr",
        "let t3r = t3 + tr",
        f"let t1q = t1end + {QUICK:g}",
        "let t1b = t1 - 1e-12",
        "let t3b = t3 - 1e-12",
        f"alter @vin[pwl] = [ 0 {on:g} $&t1 {on:g} $&t1r {off:g} $&t2 {off:g} $&t2r {on:g} $&t3 {on:g} $&t3r {off:g} 1 {off:g} ]",
        *(f"alter @vside_{name.lower()}[pwl] = [ 0 {vdd * high:g} $&t1end {vdd * high:g} $&t1q {vdd * low:g} 1 {vdd * low:g} ]"
          for (name, high), (_, low) in zip(arc.rising, arc.falling)),
        "alter @vpull_low[pwl] = [ 0 0 1 0 ]",
        "alter @vpull_high[pwl] = [ 0 0 1 0 ]",
        "alter cload = $&load",
        "tran 1p $&tend 0 $&tmax",
        "set lastplot = $curplot",
        "let izabs = abs(i(vzsense))",
        *(f"let {name} = {SENTINEL:g}" for name in DISABLE_NAMES),
        "meas tran ion_a find izabs at=$&t1b",
        "meas tran ion_b find izabs at=$&t3b",
        "let cut_a = 0.1 * ion_a",
        "let cut_b = 0.1 * ion_b",
        f"meas tran tpin_a when v({pin})={mid:g} {to_off}=1 td=$&t1",
        "meas tran tcur_a when izabs=$&cut_a fall=1 td=$&t1",
        f"meas tran tpin_b when v({pin})={mid:g} {to_off}=1 td=$&t3",
        "meas tran tcur_b when izabs=$&cut_b fall=1 td=$&t3",
        f"echo RESULT {tag} slew=$&slew load=$&load " + " ".join(f"{name}=$&{name}" for name in DISABLE_NAMES),
        "setplot const",
        "destroy $lastplot",
    ]
    return lines


def three_state_deck(cell, arc, corner, netlist, ports, inputs, outputs):
    """Enable and disable tables of one output: a load search on the enable edges, then both 7 by 7 grids."""
    vdd, out = corner.vdd, node(arc.output)
    lines = header(f"{cell} {arc.pin} enabling {arc.output} at {corner.name}", corner, netlist, ports, cell)
    lines += [f"vin {node(arc.pin)} 0 pwl(0 0 1 0)"]
    lines += [f"vside_{pin.lower()} {node(pin)} 0 pwl(0 0 1 0)" for pin in inputs if pin != arc.pin]
    lines += [
        f"vzsense {out} {out}_load 0",
        f"cload {out}_load 0 {LIGHTEST:g}",
        f"rhold {out}_load mid_supply 1e12",
        f"vmid mid_supply 0 {vdd / 2:g}",
        f"spull_low {out}_load 0 pull_low 0 pull_switch",
        f"spull_high {out}_load vpwr pull_high 0 pull_switch",
        "vpull_low pull_low 0 pwl(0 0 1 0)",
        "vpull_high pull_high 0 pwl(0 0 1 0)",
        PULL_MODEL,
    ]
    lines += [f"cidle_{pin.lower()} {node(pin)} 0 {LIGHTEST:g}" for pin in outputs if pin != arc.output]

    control = load_search(lambda: enable_point(arc, vdd, "probe", PROBE_WINDOW))
    control += GRID + enable_point(arc, vdd, "enable $i $j", WINDOW)
    control += ["end", "end", f"alter rhold = {HOLD_OHMS:g}"]
    control += GRID
    control += disable_point(arc, vdd, "disable $i $j")
    control += ["end", "end", "echo DONE"]
    return "\n".join([*lines, ".control", *control, ".endc", ".end", ""])


def floating_deck(cell, corner, netlist, ports, inputs, output, states):
    """An output held off: supply power with it forced to each rail in turn, then its capacitance, charge over swing."""
    vdd, out = corner.vdd, node(output)
    lines = header(f"{cell} {output} held off at {corner.name}", corner, netlist, ports, cell)
    lines += [f"vin_{pin.lower()} {node(pin)} 0 0" for pin in inputs]
    lines.append(f"vforce {out} 0 pwl(0 0 1 0)")
    control = ["set num_threads=1", "option gmin=1e-15"]
    for index, state in enumerate(states):
        control += [f"alter vin_{pin.lower()} dc = {vdd * level:g}" for pin, level in zip(inputs, state)]
        for rail, volts in (("low", 0.0), ("high", vdd)):
            control += [f"alter @vforce[pwl] = [ 0 {volts:g} 1 {volts:g} ]", "op", f"let supplied = {vdd:g} * (-i(vpwr))",
                        "set lastplot = $curplot", "setplot const", f"let power_{rail} = {{$lastplot}}.supplied", "destroy $lastplot"]
        control += [f"echo FLOAT {index} power_low=$&power_low power_high=$&power_high"]
    control += [*charge_over_swing(vdd, HOLD), "echo DONE"]
    return "\n".join([*lines, ".control", *control, ".endc", ".end", ""])


HOLD = 1e-9
SETTLE = 1e-10


def charge_over_swing(vdd, window):
    """vforce ramps up, holds for a nanosecond and ramps back down at the smallest slew; the charge that it
    gives on each edge, from the edge's start to a window after its end."""
    tr = SLEWS[0] / 0.6
    first, second = START, START + tr + HOLD
    return [
        f"alter @vforce[pwl] = [ 0 0 {first:g} 0 {first + tr:g} {vdd:g} {second:g} {vdd:g} {second + tr:g} 0 1 0 ]",
        f"tran 1p {second + tr + HOLD:g} 0 {tr / 8:g}",
        f"meas tran q_rise integ i(vforce) from={first:g} to={first + tr + window:g}",
        f"meas tran q_fall integ i(vforce) from={second:g} to={second + tr + window:g}",
        "echo CAPACITANCE q_rise=$&q_rise q_fall=$&q_fall",
    ]


def pin_deck(cell, corner, netlist, ports, inputs, pin):
    """The capacitance of an input that drives no output, charge over swing, with the other inputs low."""
    lines = header(f"{cell} {pin} capacitance at {corner.name}", corner, netlist, ports, cell)
    lines += [f"vin_{other.lower()} {node(other)} 0 0" for other in inputs if other != pin]
    lines.append(f"vforce {node(pin)} 0 pwl(0 0 1 0)")
    # The kit's diodes have a series resistance under a nanoohm, so the current of a source held at the supply
    # rounds to steps of about 0.5 uA. The charge is taken up to 0.1 ns after each ramp, before that adds up.
    control = ["set num_threads=1", *charge_over_swing(corner.vdd, SETTLE), "echo DONE"]
    return "\n".join([*lines, ".control", *control, ".endc", ".end", ""])
