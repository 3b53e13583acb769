"""Dict checker cases."""

import os
import subprocess
import tempfile

from harness import ROOT, Suite

CASES = "tests/cases/dicts"
MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc")


def views(case, keep=None):
    with tempfile.TemporaryDirectory() as folder:
        result = subprocess.run(["tclsh", "scripts/views.tcl", folder, f"{CASES}/{case}.tcl"],
                                cwd=ROOT, capture_output=True, text=True, timeout=60)
        made = sorted(os.listdir(folder))
        if keep and keep in made:
            with open(os.path.join(folder, keep)) as handle:
                kept = handle.read()
            return result.returncode, result.stdout + result.stderr, made, kept
    return result.returncode, result.stdout + result.stderr, made


def stops(case, key, phrase):
    def run():
        code, output, made = views(case)
        assert code != 0, f"exit {code}, expected a stop"
        assert not made, f"views were written: {made}"
        expected = f"{CASES}/{case}.tcl: key {key}:" if key else f"{CASES}/{case}.tcl:"
        assert expected in output, f"no '{expected}' in: {output.strip()}"
        assert phrase in output, f"no '{phrase}' in: {output.strip()}"
    return run


def builds():
    code, output, made = views("good_cell")
    assert code == 0, output
    assert made == ["good_cell.sch", "good_cell.spice", "good_cell.sym"], made


def tied_ports():
    code, output, made, netlist = views("tied_cell", keep="tied_cell.spice")
    assert code == 0, output
    assert ".subckt tied_cell in out vdd vss\n" in netlist, netlist[:300]
    assert "vbn" not in netlist and "vbp" not in netlist, "a bias net is left in the netlist"
    assert "XMstarving_n1 nsource1 vdd vss vss" in netlist, netlist
    assert "XMstarving_p1 psource1 vss vdd vdd" in netlist, netlist


def plain_stages():
    code, output, made, netlist = views("plain_cell", keep="plain_cell.spice")
    assert code == 0, output
    assert "starving" not in netlist and "source" not in netlist, netlist
    assert "XMinverter_n1 stage1 in vss vss sg13_lv_nmos w=2.25u l=0.13u ng=3" in netlist, netlist
    assert "XMinverter_p2 out stage1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=8" in netlist, netlist


def uneven_starving():
    code, output, made, netlist = views("uneven_starving", keep="uneven_starving.spice")
    assert code == 0, output
    assert "w=12u l=0.13u ng=12" in netlist, netlist
    assert "w=2u l=0.13u ng=4" in netlist, netlist


def mirror_builds():
    code, output, made = views("mirror_cell")
    assert code == 0, output
    assert made == ["mirror_cell.sch", "mirror_cell.spice", "mirror_cell.sym"], made


def mirror_ports():
    with tempfile.TemporaryDirectory() as folder:
        subprocess.run(["tclsh", "scripts/views.tcl", folder, f"{CASES}/mirror_cell.tcl"],
                       cwd=ROOT, capture_output=True, text=True, timeout=60, check=True)
        with open(os.path.join(folder, "mirror_cell.spice")) as handle:
            text = handle.read()
    line = [line for line in text.splitlines() if line.startswith(".subckt ")]
    assert line == [".subckt mirror_cell ref out b0 vdd vss"], line


def mirror_wide():
    code, output, made = views("mirror_wide_switches")
    assert code == 0, output
    assert "mirror_wide_switches.spice" in made, made


def chain(case, ends):
    def run():
        code, output, made, netlist = views(case, keep=f"{case}.spice")
        assert code == 0, output
        lines = [line for line in netlist.splitlines() if " rppd " in line]
        assert lines, "no rppd line in the netlist"
        first, last = ends
        assert lines[0].split()[1] == first, lines[0]
        assert lines[-1].split()[2] == last, lines[-1]
        for line in lines:
            words = line.split()
            assert words[3] == "vss", f"bulk other than vss: {line}"
            assert words[-1] == "b=0", line
            assert not any(word.startswith("m=") for word in words), line
    return run


def chain_bodies(case, count):
    def run():
        code, output, made, netlist = views(case, keep=f"{case}.spice")
        assert code == 0, output
        found = sum(" rppd " in line for line in netlist.splitlines())
        assert found == count, f"{found} rppd lines, expected {count}"
    return run


def folded(case, expected):
    def run():
        script = ("source tupra/tupra.tcl\n"
                  f"set cell [tupra::dict::load {CASES}/{case}.tcl]\n"
                  "foreach row [tupra::mirror::fold $cell] {puts [lmap leg $row {dict get $leg name}]}\n")
        result = subprocess.run(["tclsh"], input=script, cwd=ROOT, capture_output=True,
                                text=True, timeout=60)
        assert result.returncode == 0, result.stdout + result.stderr
        rows = [line.split() for line in result.stdout.splitlines()]
        assert rows == expected, rows
    return run


def magic_stops():
    environment = dict(os.environ, TUPRA_CELL=f"{CASES}/off_grid.tcl")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC,
                             "scripts/magic_build.tcl"], cwd=ROOT, env=environment,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0, "Magic went on past an off-grid width"
    assert f"{CASES}/off_grid.tcl: key stages.0.inverter_p.w:" in result.stdout, result.stdout[-400:]
    assert not os.path.exists(os.path.join(ROOT, "build/gds/off_grid.gds")), "a GDS was written"


def mux_builds():
    code, output, made, netlist = views("mux_cell", keep="mux_cell.spice")
    assert code == 0, output
    assert made == ["mux_cell.sch", "mux_cell.spice", "mux_cell.sym"], made
    assert ".subckt mux_cell a b s sb y vdd vss\n" in netlist, netlist[:300]
    for line in ("XMgate_a_n a s y vss sg13_lv_nmos w=0.15u", "XMgate_a_p a sb y vdd sg13_lv_pmos w=0.15u",
                 "XMgate_b_n b sb y vss sg13_lv_nmos w=0.15u", "XMgate_b_p b s y vdd sg13_lv_pmos w=0.15u"):
        assert line in netlist, f"no '{line}' in: {netlist}"


def mux_fingers(case, count):
    def run():
        code, output, made, netlist = views(case, keep=f"{case}.spice")
        assert code == 0, output
        gates = [line for line in netlist.splitlines() if line.startswith("XMgate_")]
        assert len(gates) == 4, gates
        for line in gates:
            assert line.endswith(f"ng={count}"), line
    return run


def switch_lines(case, lines, absent=()):
    def run():
        code, output, made, netlist = views(case, keep=f"{case}.spice")
        assert code == 0, output
        assert made == [f"{case}.sch", f"{case}.spice", f"{case}.sym"], made
        for line in lines:
            assert line in netlist, f"no '{line.strip()}' in: {netlist}"
        for word in absent:
            assert word not in netlist, f"'{word}' in: {netlist}"
    return run


def ladder_builds():
    code, output, made, netlist = views("ladder_cell", keep="ladder_cell.spice")
    assert code == 0, output
    assert made == ["ladder_cell.sch", "ladder_cell.spice", "ladder_cell.sym"], made
    assert ".subckt ladder_cell a y b0 b1 b2 b0b b1b b2b vdd vss\n" in netlist, netlist[:300]
    for line in ("XMbypass_n0 a b0b node1 vss sg13_lv_nmos w=3u l=0.13u ng=4",
                 "XMbypass_p0 a b0 node1 vdd sg13_lv_pmos w=6u l=0.13u ng=4",
                 "XMbypass_n2 node2 b2b y vss sg13_lv_nmos w=3u l=0.13u ng=4",
                 "XMbypass_p2 node2 b2 y vdd sg13_lv_pmos w=6u l=0.13u ng=4"):
        assert line in netlist, f"no '{line}' in: {netlist}"
    lines = [line.split() for line in netlist.splitlines() if " rppd " in line]
    assert len(lines) == 14, f"{len(lines)} rppd lines, expected 7 units of 2 bodies"
    for words in lines:
        assert words[3:] == ["vss", "rppd", "w=0.6u", "l=1.8u", "b=0"], " ".join(words)
    segments = [sum(words[0].startswith(f"Xseg{index}") for words in lines) for index in range(3)]
    assert segments == [2, 4, 8], f"bodies per segment {segments}, expected [2, 4, 8]"
    ends = [(words[1], words[2]) for words in lines]
    assert ends[0][0] == "a" and ends[1][1] == "node1", ends[:2]
    assert ends[2][0] == "node1" and ends[5][1] == "node2", ends[2:6]
    assert ends[6][0] == "node2" and ends[13][1] == "y", ends[6:]


def ladder_bodies(case, count):
    def run():
        code, output, made, netlist = views(case, keep=f"{case}.spice")
        assert code == 0, output
        found = sum(" rppd " in line for line in netlist.splitlines())
        assert found == count, f"{found} rppd lines, expected {count}"
    return run

suite = Suite("dict")
suite.case("clean dict builds its views", builds)
suite.case("unknown key", stops("unknown_key", "colour", "unknown key"))
suite.case("unknown key in a device group", stops("unknown_device_key", "stages.0.starving_n.vt", "unknown key"))
suite.case("missing key", stops("missing_key", "dummies", "missing key"))
suite.case("width off the grid", stops("off_grid", "stages.0.inverter_p.w", "off the 5 nm grid"))
suite.case("device outside the three", stops("wrong_device", "stages.0.inverter_n.device", "is not one of"))
suite.case("PMOS where an NMOS belongs", stops("swapped_device", "stages.0.inverter_n.device", "stands where sg13_lv_nmos"))
suite.case("name differs from the file", stops("name_mismatch", "name", "differs from the file name"))
suite.case("length not a number", stops("bad_number", "stages.0.starving_p.l", "is not a number"))
suite.case("bias tied to the rails drops vbn and vbp", tied_ports)
suite.case("bias neither pins nor rails", stops("bad_bias", "bias", "is not pins or rails"))
suite.case("starving PMOS with more fingers than the NMOS builds", uneven_starving)
suite.case("plain inverter stages write no starving device", plain_stages)
suite.case("plain stage with one starving group", stops("plain_one_starving", "stages.0", "give both starving_n and starving_p"))
suite.case("plain stage with bias pins", stops("plain_bias_pins", "stages.0", "needs bias rails"))
suite.case("garbled file", stops("garbled", "", "is not a Tcl dict"))
suite.case("clean mirror dict builds its views", mirror_builds)
suite.case("mirror ports follow the legs, always-on gate left out", mirror_ports)
suite.case("mirror: unknown key in a leg", stops("mirror_unknown_key", "legs.out_b0.switches", "unknown key"))
suite.case("mirror: missing key", stops("mirror_missing_key", "switch", "missing key"))
suite.case("mirror: width off the grid", stops("mirror_off_grid", "w", "off the 5 nm grid"))
suite.case("mirror: switch of the other polarity", stops("mirror_polarity", "switch.device", "stands where sg13_lv_nmos"))
suite.case("mirror: resistor as the polarity", stops("mirror_resistor", "device", "is not sg13_lv_nmos or sg13_lv_pmos"))
suite.case("mirror: drain other than ref or out", stops("mirror_bad_drain", "legs.out_b0.drain", "is not ref or out"))
suite.case("mirror: leg with zero fingers", stops("mirror_zero_fingers", "legs.out_b0.fingers", "lies outside 1 to 64"))
suite.case("mirror: switch row longer than its leg builds", mirror_wide)
suite.case("mirror: gate just under 0.13 um", stops("mirror_short_l", "l", "under the least value of 0.13 um"))
suite.case("mirror: NMOS chain of three bodies from vdd to ref", chain("mirror_res_nmos", ("vdd", "ref")))
suite.case("mirror: PMOS chain from ref to vss", chain("mirror_res_pmos", ("ref", "vss")))
suite.case("mirror: resistor of one body at the least width and length", chain_bodies("mirror_res_least", 1))
suite.case("mirror: resistor of 64 bodies", chain_bodies("mirror_res_most", 64))
suite.case("mirror: unknown key in the resistor", stops("mirror_res_unknown_key", "resistor.rho", "unknown key"))
suite.case("mirror: resistor without bodies", stops("mirror_res_missing_key", "resistor.bodies", "missing key"))
suite.case("mirror: resistor length off the grid", stops("mirror_res_off_grid", "resistor.l", "off the 5 nm grid"))
suite.case("mirror: resistor just under 0.5 um wide", stops("mirror_res_narrow", "resistor.w", "under the least value of 0.5 um"))
suite.case("mirror: resistor just under 0.5 um long", stops("mirror_res_short", "resistor.l", "under the least value of 0.5 um"))
suite.case("mirror: resistor of no body", stops("mirror_res_no_bodies", "resistor.bodies", "lies outside 1 to 64"))
suite.case("mirror: resistor of 65 bodies", stops("mirror_res_many_bodies", "resistor.bodies", "lies outside 1 to 64"))
suite.case("mirror: four rows, the most, one leg in each", folded("mirror_rows_four", [["diode"], ["out_unit"], ["out_b1"], ["out_b0"]]))
suite.case("mirror: five rows, one past the most", stops("mirror_rows_five", "rows", "lies outside 1 to 4"))
suite.case("mirror: garbled row count", stops("mirror_rows_garbled", "rows", "is not a whole number"))
suite.case("mirror: a leg that fits no row", stops("mirror_rows_unfit", "legs.out_b1", "fits no row"))
suite.case("mirror: more rows than legs", stops("mirror_rows_empty", "rows", "leave a row empty"))
suite.case("mirror: longest leg first takes a row alone", folded("mirror_rows_long_first", [["diode"], ["out_b1", "out_b0"]]))
suite.case("mirror: longest leg last takes a row alone", folded("mirror_rows_long_last", [["diode"], ["out_b0", "out_b1"]]))
suite.case("mirror: legs on one switch gate net share a row", folded("mirror_rows_shared_gate", [["diode"], ["out_a", "out_b"], ["out_c"]]))
suite.case("mirror: garbled resistor", stops("mirror_res_garbled", "resistor", "the value is not a dict"))
suite.case("mux leaf at the least width builds, ports and gates in order", mux_builds)
suite.case("mux leaf: unknown key", stops("mux_unknown_key", "select", "unknown key"))
suite.case("mux leaf: missing PMOS group", stops("mux_missing_key", "p", "missing key"))
suite.case("mux leaf: width off the grid", stops("mux_off_grid", "n.w", "off the 5 nm grid"))
suite.case("mux leaf: NMOS in the PMOS group", stops("mux_polarity", "p.device", "stands where sg13_lv_pmos"))
suite.case("mux leaf: width just under 0.15 um", stops("mux_narrow", "n.w", "under the least value of 0.15 um"))
suite.case("mux leaf: no finger", stops("mux_no_fingers", "p.fingers", "lies outside 1 to 16"))
suite.case("mux leaf: 17 fingers, one past the most", stops("mux_many_fingers", "n.fingers", "lies outside 1 to 16"))
suite.case("mux leaf: 16 fingers, the most, builds", mux_fingers("mux_most_fingers", 16))
suite.case("mux leaf: gate lengths differ", stops("mux_uneven_l", "p.l", "must equal n.l"))
suite.case("mux leaf: PMOS too wide for the cell height", stops("mux_too_wide", "p.w", "do not fit"))
suite.case("mux leaf: widest PMOS that fits builds", mux_fingers("mux_widest", 1))
suite.case("mux leaf: two fingers wider than a contact build", mux_fingers("mux_two_fingers", 2))
suite.case("mux leaf: three fingers in a ring with two dummies build", mux_fingers("mux_three_fingers", 3))
suite.case("RF switch of the plan's sizes builds, ports, series and shunt lines in order", switch_lines("switch_cell", (
    ".subckt switch_cell rfin rfout gs gsh vss\nXMseries rfin gs rfout vss sg13_lv_nmos w=48u l=0.13u ng=16\n"
    "XMshunt rfout gsh vss vss sg13_lv_nmos w=24u l=0.13u ng=8\n",
    "XMdummy_series1 vss vss rfin vss sg13_lv_nmos w=3u l=0.13u ng=1\n",
    "XMdummy_series2 rfin vss vss vss sg13_lv_nmos w=3u l=0.13u ng=1\n"), absent=("XMdummy_shunt",)))
suite.case("RF switch: unknown key", stops("switch_unknown_key", "gate_ring", "unknown key"))
suite.case("RF switch: height under the drawn one", stops("switch_low", "height", "is under the 4.41 um"))
suite.case("RF switch: series width off the grid", stops("switch_off_grid", "series.w", "off the 5 nm grid"))
suite.case("RF switch: PMOS in the series group", stops("switch_polarity", "series.device", "stands where sg13_lv_nmos"))
suite.case("RF switch: shunt of no finger", stops("switch_no_fingers", "shunt.fingers", "lies outside 1 to 64"))
suite.case("RF switch: 65 series fingers, one past the most", stops("switch_many_fingers", "series.fingers", "lies outside 1 to 64"))
suite.case("RF switch: 64 series fingers, the most, builds", switch_lines("switch_most_fingers", (
    "XMseries rfin gs rfout vss sg13_lv_nmos w=192u l=0.13u ng=64\n",)))
suite.case("RF switch: missing shunt group", stops("switch_missing_shunt", "shunt", "missing key"))
suite.case("RF switch: garbled shunt group", stops("switch_garbled_shunt", "shunt", "the value is not a dict"))
suite.case("RF switch: no dummies", stops("switch_no_dummies", "dummies", "lies outside 1 to 4"))
suite.case("RF switch: shunt just under 0.15 um", stops("switch_narrow_shunt", "shunt.w", "under the least value of 0.15 um"))
suite.case("RF switch: one shunt finger of 0.15 um builds, its live dummy listed", switch_lines("switch_small_shunt", (
    "XMshunt rfout gsh vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1\n",
    "XMdummy_shunt1 rfout vss vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1\n")))
suite.case("RF switch: series width leaving buses just under 1 um", stops("switch_low_buses", "series.w", "buses of 0.86 um"))
suite.case("RF switch: least series width for 1 um buses builds", switch_lines("switch_least_buses", (
    "XMseries rfin gs rfout vss sg13_lv_nmos w=37.44u l=0.13u ng=16\n",)))
suite.case("RF switch: the wider shunt sets the buses", stops("switch_wide_shunt_low", "shunt.w", "buses of 0.86 um"))
suite.case("RF switch: ntap ring", stops("switch_ntap_ring", "ring", "takes a ptap ring"))
suite.case("ladder: two bodies a unit build, ports, bypass gates and 14 bodies in order", ladder_builds)
suite.case("ladder: unknown key", stops("ladder_unknown_key", "taper", "unknown key"))
suite.case("ladder: unit length off the grid", stops("ladder_off_grid", "unit.l", "off the 5 nm grid"))
suite.case("ladder: unit drawn as an NMOS", stops("ladder_unit_nmos", "unit.device", "stands where rppd"))
suite.case("ladder: NMOS in the PMOS bypass group", stops("ladder_polarity", "bypass_p.device", "stands where sg13_lv_pmos"))
suite.case("ladder: unit of no body", stops("ladder_no_bodies", "unit.bodies", "lies outside 1 to 8"))
suite.case("ladder: unit of nine bodies, one past the most", stops("ladder_many_bodies", "unit.bodies", "lies outside 1 to 8"))
suite.case("ladder: unit of eight bodies, the most, builds 56 bodies", ladder_bodies("ladder_most_bodies", 56))
suite.case("ladder: missing NMOS bypass group", stops("ladder_missing_key", "bypass_n", "missing key"))
suite.case("ladder: body 5 nm longer than the row holds", stops("ladder_long_body", "unit.l", "does not stand"))
suite.case("ladder: longest body the row holds builds", ladder_bodies("ladder_longest_body", 7))
suite.case("ladder: bypass rows 5 nm too wide", stops("ladder_too_wide", "bypass_p.w", "do not fit"))
suite.case("ladder: widest bypass rows that fit, of 32 fingers, build", ladder_bodies("ladder_widest", 28))
suite.case("ladder: bypass gates of 33 fingers, one past the most", stops("ladder_many_fingers", "bypass_n.fingers", "lies outside 1 to 32"))
suite.case("ladder: NMOS rows 5 nm too wide for the n-well", stops("ladder_wide_n", "bypass_n.w", "within NW.d"))
suite.case("ladder: least sizes without dummies build", ladder_bodies("ladder_narrow", 21))
suite.case("ladder: odd fingers and bodies with two dummies build", ladder_bodies("ladder_odd", 21))
suite.case("ladder: widest PMOS over a narrow NMOS builds", ladder_bodies("ladder_tall_p", 14))
suite.case("ladder: own ptap ring builds", ladder_bodies("ladder_ringed", 28))
suite.case("ladder: ntap ring", stops("ladder_ntap_ring", "ring", "takes a ptap ring"))
suite.case("ladder: bypass halves of unequal fingers", stops("ladder_uneven_fingers", "bypass_p.fingers", "must equal bypass_n.fingers"))
suite.case("ladder: garbled unit", stops("ladder_unit_garbled", "unit", "the value is not a dict"))
suite.case("Magic build stops on a bad dict", magic_stops)
suite.finish()
