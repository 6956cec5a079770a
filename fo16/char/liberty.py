"""Liberty text of the fo16 cells at one corner, in the style of the kit's hd library."""

import re

THRESHOLDS = {"input_threshold_pct": 50, "output_threshold_pct": 50, "slew_lower_threshold_pct": 20, "slew_upper_threshold_pct": 80}
MAX_TRANSITION = 1.5
BIAS = {"VPWR": "VPB", "VGND": "VNB"}


def number(value):
    return f"{value:.10f}" if abs(value) >= 1e-4 or value == 0 else f"{value:.6e}"


def row(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def corner_fields(text):
    """The library's name, default operating conditions, the conditions' own voltage and temperature, and
    nom_voltage and nom_temperature, read from the Liberty text; a missing or garbled field raises ValueError."""
    found = {}
    patterns = {"library": r'^library \("([^"]+)"\)', "default": r'^\s*default_operating_conditions : "([^"]+)";',
                "conditions": r'^\s*operating_conditions \("([^"]+)"\) \{', "voltage": r"^\s*voltage : (\S+);",
                "temperature": r"^\s*temperature : (\S+);", "nom_voltage": r"^\s*nom_voltage : (\S+);",
                "nom_temperature": r"^\s*nom_temperature : (\S+);"}
    for key, pattern in patterns.items():
        matches = re.findall(pattern, text, re.M)
        if len(matches) != 1:
            raise ValueError(f"{len(matches)} {key} fields, not one")
        found[key] = matches[0]
    for key in ("voltage", "temperature", "nom_voltage", "nom_temperature"):
        try:
            found[key] = float(found[key])
        except ValueError:
            raise ValueError(f"{key} is {found[key]!r}, not a number") from None
    return found


def check_corner(text, library, corner):
    """The Liberty's name, operating conditions, voltages and temperatures must be those of the corner."""
    found = corner_fields(text)
    wanted = {"library": library, "default": corner.name, "conditions": corner.name, "voltage": corner.vdd, "temperature": corner.temp,
              "nom_voltage": corner.vdd, "nom_temperature": corner.temp}
    wrong = [f"{key} {found[key]!r} where {corner.name} gives {value!r}" for key, value in wanted.items() if found[key] != value]
    if wrong:
        raise ValueError(f"the Liberty of {library} has " + ", ".join(wrong))


def lef_areas(text):
    """{macro: SIZE width times height} of a LEF."""
    found = {}
    for name, body in re.findall(r"^MACRO (\S+)\n(.*?)^END \1$", text, re.M | re.S):
        size = re.search(r"^\s*SIZE ([\d.]+) BY ([\d.]+) ;", body, re.M)
        if not size:
            raise ValueError(f"MACRO {name} has no SIZE")
        found[name] = float(size[1]) * float(size[2])
    return found


def header(library, corner):
    lines = [
        f"/* {library}, written by fo16/char from ngspice runs on the extracted netlists; do not edit */",
        f'library ("{library}") {{',
        '    technology ("cmos");',
        '    delay_model : "table_lookup";',
        '    bus_naming_style : "%s[%d]";',
        '    time_unit : "1ns";',
        '    voltage_unit : "1V";',
        '    current_unit : "1mA";',
        '    leakage_power_unit : "1nW";',
        '    pulling_resistance_unit : "1kohm";',
        '    capacitive_load_unit (1.0, "pf");',
        "    default_cell_leakage_power : 0.0;",
        "    default_fanout_load : 1.0;",
        "    default_inout_pin_cap : 0.0;",
        "    default_input_pin_cap : 0.0;",
        "    default_output_pin_cap : 0.0;",
        f"    default_max_transition : {MAX_TRANSITION};",
        f'    default_operating_conditions : "{corner.name}";',
        f'    operating_conditions ("{corner.name}") {{',
        f"        voltage : {corner.vdd};",
        "        process : 1.0;",
        f"        temperature : {corner.temp};",
        '        tree_type : "balanced_tree";',
        "    }",
        "    nom_process : 1.0;",
        f"    nom_temperature : {corner.temp};",
        f"    nom_voltage : {corner.vdd};",
        f'    voltage_map ("VPWR", {corner.vdd});',
        f'    voltage_map ("VPB", {corner.vdd});',
        '    voltage_map ("VGND", 0.0);',
        '    voltage_map ("VNB", 0.0);',
        "    slew_derate_from_library : 1.0;",
    ]
    for key, value in THRESHOLDS.items():
        lines += [f"    {key}_rise : {value}.0;", f"    {key}_fall : {value}.0;"]
    lines += [
        '    lu_table_template ("delay_7x7") {',
        '        variable_1 : "input_net_transition";',
        '        variable_2 : "total_output_net_capacitance";',
        '        index_1 ("1, 2, 3, 4, 5, 6, 7");',
        '        index_2 ("1, 2, 3, 4, 5, 6, 7");',
        "    }",
        '    power_lut_template ("energy_7x7") {',
        '        variable_1 : "input_transition_time";',
        '        variable_2 : "total_output_net_capacitance";',
        '        index_1 ("1, 2, 3, 4, 5, 6, 7");',
        '        index_2 ("1, 2, 3, 4, 5, 6, 7");',
        "    }",
    ]
    return lines


def table(name, template, arc, values):
    lines = [f'                {name} ("{template}") {{', f"                    index_1 ({row(arc['slews'])});",
             f"                    index_2 ({row(arc['loads'])});", "                    values ( \\"]
    ends = [", \\"] * (len(values) - 1) + [" );"]
    lines += [f"                        {row(line)}{end}" for line, end in zip(values, ends)]
    return lines + ["                }"]


def pg_pins(ports):
    lines = []
    for port in sorted(port for port in ports if port in ("VPWR", "VGND", "VPB", "VNB")):
        lines.append(f'        pg_pin ("{port}") {{')
        if port in BIAS:
            lines.append(f'            pg_type : "primary_{"power" if port == "VPWR" else "ground"}";')
            if BIAS[port] in ports:
                lines.append(f'            related_bias_pin : "{BIAS[port]}";')
        else:
            lines += [f'            pg_type : "{"nwell" if port == "VPB" else "pwell"}";', '            physical_connection : "device_layer";']
        lines += [f'            voltage_name : "{port}";', "        }"]
    return lines


def three_state_timing(arc):
    """An enable arc with its four tables, and a disable arc whose cell_rise is 0 to Z and cell_fall 1 to Z."""
    opposite = {"negative_unate": "positive_unate", "positive_unate": "negative_unate"}[arc["sense"]]
    lines = ["            timing () {", f'                related_pin : "{arc["pin"]}";',
             f'                timing_sense : "{arc["sense"]}";', '                timing_type : "three_state_enable";']
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        lines += table(name, "delay_7x7", arc, arc["tables"][name])
    lines += ["            }", "            timing () {", f'                related_pin : "{arc["pin"]}";',
              f'                timing_sense : "{opposite}";', '                timing_type : "three_state_disable";']
    for name in ("cell_rise", "cell_fall"):
        lines += table(name, "delay_7x7", arc, arc["disable"][name])
    # A floating output makes no edge; OpenSTA still wants the tables, which the kit gives as scalar zeros.
    for name in ("rise_transition", "fall_transition"):
        lines += [f'                {name} ("scalar") {{', '                    values ("0.0");', "                }"]
    return lines + ["            }"]


def cell_text(cell, area, figures):
    lines = [f'    cell ("{cell.name}") {{', f"        area : {area:.6f};"]
    if figures:
        leakage = figures["leakage"]
        lines.append(f"        cell_leakage_power : {number(sum(entry['value'] for entry in leakage) / len(leakage))};")
        for entry in leakage if cell.inputs else []:
            lines += ["        leakage_power () {", f'            when : "{entry["when"]}";', f"            value : {number(entry['value'])};", "        }"]
    lines += pg_pins(cell.ports)
    functions = dict(cell.functions)
    for pin in cell.inputs:
        caps = figures["pins"][pin]
        lines += [f'        pin ("{pin}") {{', '            direction : "input";',
                  f"            capacitance : {number((caps['rise_capacitance'] + caps['fall_capacitance']) / 2)};",
                  f"            rise_capacitance : {number(caps['rise_capacitance'])};",
                  f"            fall_capacitance : {number(caps['fall_capacitance'])};",
                  f"            max_transition : {MAX_TRANSITION};",
                  '            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";', "        }"]
    floats = dict(cell.three_state)
    for pin in cell.outputs:
        arcs = [arc for arc in figures["arcs"] if arc["output"] == pin]
        lines += [f'        pin ("{pin}") {{', '            direction : "output";', f'            function : "{functions[pin]}";']
        if pin in floats:
            caps = figures["floating"][pin]["capacitance"]
            lines += [f'            three_state : "{floats[pin]}";',
                      f"            capacitance : {number((caps['rise_capacitance'] + caps['fall_capacitance']) / 2)};",
                      f"            rise_capacitance : {number(caps['rise_capacitance'])};",
                      f"            fall_capacitance : {number(caps['fall_capacitance'])};"]
        lines += ['            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";']
        if arcs:
            lines += [f"            max_capacitance : {number(min(arc['loads'][-1] for arc in arcs))};", f"            max_transition : {MAX_TRANSITION};",
                      '            power_down_function : "(!VPWR + VGND)";']
        for arc in arcs:
            if arc.get("kind") == "three_state":
                lines += three_state_timing(arc)
                continue
            tables = arc["tables"]
            lines += ["            internal_power () {", f'                related_pin : "{arc["pin"]}";']
            lines += table("rise_power", "energy_7x7", arc, tables["rise_power"]) + table("fall_power", "energy_7x7", arc, tables["fall_power"])
            lines += ["            }", "            timing () {", f'                related_pin : "{arc["pin"]}";',
                      f'                timing_sense : "{arc["sense"]}";', '                timing_type : "combinational";']
            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                lines += table(name, "delay_7x7", arc, tables[name])
            lines.append("            }")
        lines.append("        }")
    return lines + ["    }"]


def text(library, corner, cells, areas, results):
    lines = header(library, corner)
    for cell in cells:
        if cell.name not in areas:
            raise ValueError(f"the LEF has no MACRO {cell.name}, so its area is unknown")
        lines += [""] + cell_text(cell, areas[cell.name], results.get(cell.name))
    return "\n".join(lines + ["}", ""])
