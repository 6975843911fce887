"""Liberty: one library file per cell and corner, written from the characterisation, read back
with liberty-parser (PyPI), and checked against a fresh simulation (liberty_arc_check).

Units: ns, pF, V, pJ (internal energy per transition = V * pF * V), nW (leakage).  Timing groups
are one per (output, input, side-input state); when an input has more than one sensitising side
state the groups carry `when` (and `sdf_cond`), so a non-unate cell (an XOR) shows a
positive_unate and a negative_unate group for the same pin.  Internal energy follows the
convention in obranch/flow/characterise.py: a rise's internal energy is the supply energy minus
C_load V^2, a fall's is the whole supply energy."""
from __future__ import annotations

import re
from collections import Counter
from pathlib import Path

from liberty.parser import parse_liberty

from .. import cells as registry
from ..corners import CHAR, CORNERS, NS, NW, PF, PJ, VIEWS
from ..flow.characterise import CharError, Result, simulate
from ..flow.common import Check, Finding, ToolError, timed
from .common import corner_label, fmt

QUANTITIES = {("delay", "rise"): "cell_rise", ("delay", "fall"): "cell_fall",
              ("transition", "rise"): "rise_transition", ("transition", "fall"): "fall_transition"}


def _pct(x: float) -> str:
    return str(round(x * 100))


def _row(values, scale: float) -> str:
    return ", ".join(fmt(v / scale) for v in values)


def _table(kind: str, template: str, slews: list[float], loads: list[float],
           rows: list[list[float]], scale: float, ind: str) -> list[str]:
    body = f', \\\n{ind}          '.join(f'"{_row(r, scale)}"' for r in rows)
    return [f"{ind}{kind} ({template}) {{",
            f'{ind}  index_1 ("{_row(slews, NS)}");',
            f'{ind}  index_2 ("{_row(loads, PF)}");',
            f"{ind}  values ({body});",
            f"{ind}}}"]


def header(lib: str, corner: str, what: str) -> list[str]:
    """The library group's opening: units, operating conditions, thresholds."""
    section, vdd, temp = CORNERS[corner]
    cond = corner_label(corner)
    lo, hi, mid = _pct(CHAR["slew_low"]), _pct(CHAR["slew_high"]), _pct(CHAR["delay_level"])
    L = [f"library ({lib}) {{",
         f'  comment : "obranch {what}, characterised by ngspice on the Magic-extracted netlist '
         f'with parasitic C at {cond}; see obranch/flow/characterise.py";',
         "  delay_model : table_lookup;",
         '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1mA";',
         '  pulling_resistance_unit : "1kohm";', '  leakage_power_unit : "1nW";',
         "  capacitive_load_unit (1, pf);",
         "  nom_process : 1;", f"  nom_temperature : {fmt(temp)};", f"  nom_voltage : {fmt(vdd)};",
         f"  operating_conditions ({cond}) {{",
         "    process : 1;", f"    temperature : {fmt(temp)};", f"    voltage : {fmt(vdd)};", "  }",
         f"  default_operating_conditions : {cond};",
         f"  voltage_map (vdd, {fmt(vdd)});", "  voltage_map (vss, 0);"]
    for edge in ("rise", "fall"):
        L += [f"  input_threshold_pct_{edge} : {mid};", f"  output_threshold_pct_{edge} : {mid};",
              f"  slew_lower_threshold_pct_{edge} : {lo};", f"  slew_upper_threshold_pct_{edge} : {hi};"]
    L += ["  slew_derate_from_library : 1;", "  default_fanout_load : 1;",
          "  default_cell_leakage_power : 0;", "  default_leakage_power_density : 0;",
          "  default_inout_pin_cap : 0;", "  default_input_pin_cap : 0;", "  default_output_pin_cap : 0;",
          f"  default_max_transition : {fmt(CHAR['slews_ns'][-1])};"]
    return L


def write(cell: registry.Cell, res: Result, area: float, path: Path) -> Path:
    """The Liberty file of one cell at one corner."""
    text = "\n".join(header(f"obranch_{cell.name}__{res.corner}", res.corner, cell.name)
                     + cell_groups(cell, res, area) + ["}"]) + "\n"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def write_library(parts: list[tuple[registry.Cell, Result, float]], corner: str, path: Path) -> Path:
    """One library holding every cell at a corner (for Yosys/ABC and OpenROAD, which want one)."""
    body = [line for cell, res, area in parts for line in cell_groups(cell, res, area)]
    text = "\n".join(header(f"obranch__{corner}", corner, "cell library") + body + ["}"]) + "\n"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def cell_groups(cell: registry.Cell, res: Result, area: float) -> list[str]:
    """The cell's table templates (named after the cell, as its load grid is its own) and its
    cell group."""
    _, vdd, _ = CORNERS[res.corner]
    n_s, n_l = len(res.slews), len(res.loads)
    tmpl, ptmpl = f"{cell.name}_delay_{n_s}x{n_l}", f"{cell.name}_energy_{n_s}x{n_l}"
    L = []
    for kind, name, var in (("lu_table_template", tmpl, "input_net_transition"),
                            ("power_lut_template", ptmpl, "input_transition_time")):
        L += [f"  {kind} ({name}) {{", f"    variable_1 : {var};",
              "    variable_2 : total_output_net_capacitance;",
              f'    index_1 ("{_row(res.slews, NS)}");', f'    index_2 ("{_row(res.loads, PF)}");', "  }"]
    leak = res.leakage
    L += [f"  cell ({cell.name}) {{", f"    area : {fmt(area)};"]
    if cell.valid:  # Liberty cannot say "only for these inputs": keep synthesis off the cell
        L += ["    dont_use : true;"]
    L += [f"    cell_leakage_power : {fmt(sum(leak.values()) / len(leak) / NW)};"]
    for state, watts in leak.items():
        when = "&".join(k if v == "1" else f"!{k}" for k, v in (kv.split("=") for kv in state.split()))
        L += ["    leakage_power () {", f'      when : "{when}";', f"      value : {fmt(watts / NW)};", "    }"]
    L += ["    pg_pin (vdd) {", "      pg_type : primary_power;", "      voltage_name : vdd;", "    }",
          "    pg_pin (vss) {", "      pg_type : primary_ground;", "      voltage_name : vss;", "    }"]
    for p in cell.inputs:
        c = res.pin_cap[p]
        L += [f"    pin ({p}) {{", "      direction : input;", "      related_power_pin : vdd;",
              "      related_ground_pin : vss;",
              f"      capacitance : {fmt((c['rise'] + c['fall']) / 2 / PF)};",
              f"      rise_capacitance : {fmt(c['rise'] / PF)};",
              f"      fall_capacitance : {fmt(c['fall'] / PF)};", "    }"]
    ind = "        "
    for o in cell.outputs:
        arcs = [a for a in res.arcs if a.output == o]
        per_pin = Counter(a.pin for a in arcs)
        L += [f"    pin ({o}) {{", "      direction : output;", f'      function : "{cell.function[o]}";',
              "      related_power_pin : vdd;", "      related_ground_pin : vss;",
              f"      max_capacitance : {fmt(res.loads[-1] / PF)};"]
        for a in sorted(arcs, key=lambda a: (cell.inputs.index(a.pin), a.when())):
            cond_lines = ([f'        when : "{a.when()}";', f'        sdf_cond : "{a.when()}";']
                          if per_pin[a.pin] > 1 else [])
            L += ["      timing () {", f'        related_pin : "{a.pin}";'] + cond_lines + \
                 [f"        timing_sense : {a.sense};", "        timing_type : combinational;"]
            for edge in ("rise", "fall"):
                L += _table(QUANTITIES["delay", edge], tmpl, res.slews, res.loads,
                            a.tables[edge]["delay"], NS, ind)
                L += _table(QUANTITIES["transition", edge], tmpl, res.slews, res.loads,
                            a.tables[edge]["transition"], NS, ind)
            L += ["      }", "      internal_power () {", f'        related_pin : "{a.pin}";']
            L += [f'        when : "{a.when()}";'] if per_pin[a.pin] > 1 else []
            for edge in ("rise", "fall"):
                e = a.tables[edge]["energy"]
                rows = [[e[si][li] - (res.loads[li] * vdd * vdd if edge == "rise" else 0)
                         for li in range(n_l)] for si in range(n_s)]
                L += _table(f"{edge}_power", ptmpl, res.slews, res.loads, rows, PJ, ind)
            L += ["      }"]
        L += ["    }"]
    L += ["  }"]
    if re.search(r"\b(nan|inf)\b", "\n".join(L)):
        raise CharError(f"{cell.name} at {res.corner}: a table has an unmeasured entry; no Liberty written")
    return L


# ----------------------------------------------------------------------------------------------
# reading
# ----------------------------------------------------------------------------------------------
def read(path: Path):
    """The library group (liberty-parser); raises ToolError naming the file on a syntax error."""
    try:
        return parse_liberty(path.read_text())
    except Exception as e:  # liberty-parser raises lark's errors
        raise ToolError(f"{path}: not a readable Liberty file: {e.__class__.__name__}: {e}") from e


def _unquote(v) -> str:
    return str(v).strip('"')


def timing_groups(lib, cell: str) -> list[dict]:
    """Every timing group of a cell as {output, pin, when, sense, tables: {cell_rise: array ...},
    index_1, index_2} (index in ns and pF)."""
    c = lib.get_group("cell", cell)
    if c is None:
        raise ToolError(f"library {lib.args} has no cell {cell}")
    out = []
    for pin in c.get_groups("pin"):
        for t in pin.get_groups("timing"):
            tables, idx = {}, None
            for q in QUANTITIES.values():
                g = t.get_group(q)
                if g is not None:
                    tables[q] = g.get_array("values")
                    idx = (g.get_array("index_1")[0], g.get_array("index_2")[0])
            out.append({"output": _unquote(pin.args[0]), "pin": _unquote(t["related_pin"]),
                        "when": _unquote(t.get("when", "")), "sense": _unquote(t["timing_sense"]),
                        "tables": tables, "index_1": idx[0] if idx else None,
                        "index_2": idx[1] if idx else None})
    return out


def _cell(cell) -> registry.Cell:
    return registry.get(cell) if isinstance(cell, str) else cell


@timed
def liberty_arc_check(cell, pex_netlist: Path, liberty_path: Path, corner: str,
                      work_dir: Path) -> Check:
    """Re-simulate a cell's arcs at table points of its Liberty file and compare.

    The extracted netlist runs through the characterisation bench at the (slew, load) index
    pairs VIEWS["check_points"] of the Liberty file's own table indices; every arc's cell_rise,
    cell_fall, rise_transition and fall_transition there must be within VIEWS["arc_tolerance"]
    (10 %) of the simulated value.  A missing arc, an arc the library has and the cell does not,
    or a table the library lacks fails the check."""
    name = "liberty_arc"
    c = _cell(cell)
    tol = VIEWS["arc_tolerance"]
    try:
        groups = timing_groups(read(Path(liberty_path)), c.name)
        if not groups or groups[0]["index_1"] is None:
            return Check(name, False, f"{liberty_path} has no timing table for {c.name}")
        slews = [float(v) * NS for v in groups[0]["index_1"]]
        loads = [float(v) * PF for v in groups[0]["index_2"]]
        points = [(si, li) for si, li in VIEWS["check_points"] if si < len(slews) and li < len(loads)]
        ports = {p: p for p in c.pins}
        res = simulate(Path(pex_netlist), c.name, ports, c.inputs, c.outputs, c.function, c.valid,
                       corner, Path(work_dir), loads, points, slew_list=slews)
    except (ToolError, KeyError, ValueError) as e:
        return Check(name, False, str(e))
    findings, compared = [], 0
    multi = Counter((a.output, a.pin) for a in res.arcs)
    seen = set()
    for a in res.arcs:
        when = a.when() if multi[a.output, a.pin] > 1 else ""
        match = [g for g in groups if (g["output"], g["pin"], g["when"]) == (a.output, a.pin, when)]
        if not match:
            findings.append(Finding("liberty.arc", f"no timing group for arc {a.name()}"))
            continue
        seen.add(id(match[0]))
        for (q, edge), attr in QUANTITIES.items():
            lib = match[0]["tables"].get(attr)
            if lib is None:
                findings.append(Finding("liberty.table", f"arc {a.name()}: no {attr} table"))
                continue
            for si, li in points:
                sim = a.tables[edge][q][si][li] / NS
                got = float(lib[si][li])
                compared += 1
                if not abs(got - sim) <= tol * abs(sim):
                    findings.append(Finding(
                        "liberty.value", f"arc {a.name()} {attr} at slew {fmt(slews[si] / NS)} ns, "
                        f"load {fmt(loads[li] / PF)} pF: Liberty {fmt(got)} ns, simulated "
                        f"{fmt(sim)} ns ({(got / sim - 1) * 100:+.0f} %)"))
    for g in groups:
        if id(g) not in seen:
            findings.append(Finding("liberty.arc", f"timing group {g['pin']} -> {g['output']} "
                                    f"{g['when']} is not an arc of the simulated cell"))
    ok = not findings and compared > 0
    detail = (f"{compared} table entries of {len(res.arcs)} arcs at {len(points)} points within "
              f"{round(tol * 100)} % at {corner}" if ok else
              f"{len(findings)} problems; first: {findings[0].text}" if findings else "nothing compared")
    return Check(name, ok, detail, findings, data={"corner": corner, "points": points})
