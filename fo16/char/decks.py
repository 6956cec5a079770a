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
            f"meas tran qgnd_{edge} integ i(vgnd) from=$&{start} to=$&{stop}",
            f"meas tran ipwr_{edge} find i(vpwr) at=$&{stop}",
            f"meas tran ignd_{edge} find i(vgnd) at=$&{stop}",
            f"meas tran vend_{edge} find v({out}) at=$&{stop}",
        ]
    return lines


NAMES = [f"{kind}_{edge}" for edge in "ab" for kind in ("d", "s", "qin", "qpwr", "qgnd", "ipwr", "ignd", "vend")]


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
        # Light loads and fast inputs give edges of a few ps, which a 10 ps step would cut across.
        f"let tmax = {TARGET_SLEW:g} * load / cmax / 10",
        "if tmax > tr / 8",
        "  let tmax = tr / 8",
        "end",
        f"if tmax > {MAX_STEP:g}",
        f"  let tmax = {MAX_STEP:g}",
        "end",
        f"if tmax < {LEAST_STEP:g}",
        f"  let tmax = {LEAST_STEP:g}",
        "end",
        "let pw = t2 - t1 - tr",
        f"alter @vin[pulse] = [ 0 {vdd:g} $&t1 $&tr $&tr $&pw 1 ]",
        "alter cload = $&load",
        "tran 1p $&tend 0 $&tmax",
        "set lastplot = $curplot",
        *(f"let {name} = {SENTINEL:g}" for name in NAMES),
        *measures(arc, vdd),
        f"echo RESULT {tag} slew=$&slew load=$&load t1=$&t1 t1end=$&t1end t2=$&t2 tstop=$&tstop " + " ".join(f"{name}=$&{name}" for name in NAMES),
        "setplot const",
        "let slew_one = {$lastplot}.s_a",
        "let slew_two = {$lastplot}.s_b",
        "let s_got = slew_one",
        "if slew_two > slew_one",
        "  let s_got = slew_two",
        "end",
        "destroy $lastplot",
    ]


def probe(arc, vdd):
    """A point of the load search, which stops the run when the output makes no edge to measure."""
    return [*point(arc, vdd, "probe", PROBE_WINDOW), "if s_got < 0", "  echo NOEDGE $&load", "  quit", "end"]


def table_deck(cell, arc, corner, netlist, ports, outputs):
    """Search the load at which the slower output edge reaches 1.5 ns, then run the 7 by 7 table."""
    lines = header(f"{cell} {arc.pin} to {arc.output} at {corner.name}", corner, netlist, ports, cell)
    lines.append(f"vin {node(arc.pin)} 0 pulse(0 {corner.vdd:g} {START:g} 10p 10p 1n 1)")
    lines += [f"vside_{pin.lower()} {node(pin)} 0 {corner.vdd * level:g}" for pin, level in arc.side]
    lines.append(f"cload {node(arc.output)} 0 {LIGHTEST:g}")
    lines += [f"cidle_{pin.lower()} {node(pin)} 0 {LIGHTEST:g}" for pin in outputs if pin != arc.output]

    control = ["set num_threads=1", f"let target = {TARGET_SLEW:g}"]
    control += [f"let slew{k} = {slew:g}" for k, slew in enumerate(SLEWS)]
    control.append(f"let cmax = {FIRST_PROBE:g}")

    # Load search: two probes, then secant steps on the slower edge's slew.
    control += ["let slew = slew0", f"let load = {LIGHTEST:g}", *probe(arc, corner.vdd)]
    # The search's names must differ from the measures', since let writes to a vector of the same name in any plot.
    control += ["let load_low = load", "let slew_low = s_got", "if slew_low > target", "  echo TOOSLOW $&slew_low", "  quit", "end"]
    control += [f"let load = {FIRST_PROBE:g}", *probe(arc, corner.vdd), "let load_high = load", "let slew_high = s_got"]
    for _ in range(SECANT_STEPS):
        control += ["if abs(slew_high - target) > 1e-4 * target",
                    "let load = load_high + (target - slew_high) * (load_high - load_low) / (slew_high - slew_low)",
                    "let load_low = load_high", "let slew_low = slew_high",
                    *probe(arc, corner.vdd), "let load_high = load", "let slew_high = s_got", "end"]
    control += ["let cmax = load_high", *rounded("cmax", 3)]
    control += [f"let load = {LIGHTEST:g}", *probe(arc, corner.vdd), "let s_light = s_got"]
    control += ["let load = cmax", *probe(arc, corner.vdd), "let s_heavy = s_got"]
    control += ["echo LOADSEARCH cmax=$&cmax s_light=$&s_light s_heavy=$&s_heavy"]
    for k in range(7):
        control += [f"let load{k} = {LIGHTEST:g} * (cmax / {LIGHTEST:g})^({k} / 6)", *rounded(f"load{k}", 4)]

    control += ["foreach i 0 1 2 3 4 5 6", "foreach j 0 1 2 3 4 5 6", "setplot const", "let slew = slew$i", "let load = load$j"]
    # Each edge is given seven times the slew that the load search predicts for its load, so that it settles
    # and the current at the end of its window is the standing one.
    control += point(arc, corner.vdd, "$i $j", f"3e-10 + tr + 7 * (s_light + (target - s_light) * (load - {LIGHTEST:g}) / (cmax - {LIGHTEST:g}))")
    control += ["end", "end", "echo DONE"]
    return "\n".join([*lines, ".control", *control, ".endc", ".end", ""])


def static_deck(cell, corner, netlist, ports, inputs, outputs, states):
    """The DC operating point of each input state: supply power and output levels."""
    lines = header(f"{cell} static states at {corner.name}", corner, netlist, ports, cell)
    lines += [f"vin_{pin.lower()} {node(pin)} 0 0" for pin in inputs]
    control = ["set num_threads=1", "option gmin=1e-15"]
    for index, state in enumerate(states):
        control += [f"alter vin_{pin.lower()} dc = {corner.vdd * level:g}" for pin, level in zip(inputs, state)]
        power = " + ".join([f"{corner.vdd:g} * (-i(vpwr))"] + [f"{corner.vdd * level:g} * (-i(vin_{pin.lower()}))" for pin, level in zip(inputs, state)])
        control += ["op", f"let power = {power}", *(f"let out_{pin.lower()} = v({node(pin)})" for pin in outputs)]
        control.append(f"echo STATE {index} power=$&power " + " ".join(f"{pin}=$&out_{pin.lower()}" for pin in outputs))
        control.append("destroy all")
    control.append("echo DONE")
    return "\n".join([*lines, ".control", *control, ".endc", ".end", ""])
