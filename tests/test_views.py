"""Generated views against each other."""

import glob
import os
import re
import subprocess
import tempfile

from harness import ROOT, Suite

XSCHEMRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/xschem/xschemrc")


def devices(text):
    """Device lines of a netlist as sorted tuples, m=1 dropped."""
    found = []
    for line in text.splitlines():
        if line[:1] in "xX" and not line.lower().startswith("x1 "):
            words = [word for word in line.split() if word != "m=1"]
            found.append(tuple(words))
    return sorted(found)


def xschem(schematic, folder):
    environment = dict(os.environ, PDK="ihp-sg13g2", HOME=folder)
    os.makedirs(os.path.join(folder, ".xschem"), exist_ok=True)
    subprocess.run(["xschem", "--rcfile", XSCHEMRC, "-n", "-s", "-q", "-x", "-o", folder, schematic],
                   cwd=os.path.dirname(schematic), env=environment, capture_output=True, text=True, timeout=60)
    path = os.path.join(folder, os.path.basename(schematic).replace(".sch", ".spice"))
    assert os.path.exists(path), f"xschem wrote no netlist for {schematic}"
    with open(path) as handle:
        return handle.read()


def schematic_matches(name):
    def run():
        with open(os.path.join(ROOT, "build/views", f"{name}.spice")) as handle:
            spice = handle.read()
        with tempfile.TemporaryDirectory() as folder:
            netlisted = xschem(os.path.join(ROOT, "build/views", f"{name}.sch"), folder)
        assert devices(spice), "the netlist view has no device"
        assert devices(netlisted) == devices(spice), "the schematic netlists to other devices"
    return run


def symbol_matches(name):
    """Netlist a wrapper holding the symbol; its subcircuit must take the view's port order."""
    def run():
        with open(os.path.join(ROOT, "build/views", f"{name}.spice")) as handle:
            ports = re.search(rf"^\.subckt {name} (.*)$", handle.read(), re.M).group(1).split()
        with tempfile.TemporaryDirectory() as folder:
            for suffix in (".sym", ".sch"):
                with open(os.path.join(ROOT, "build/views", name + suffix)) as source:
                    with open(os.path.join(folder, name + suffix), "w") as copy:
                        copy.write(source.read())
            lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
                     f"C {{{name}.sym}} 0 0 0 0 {{name=x1}}"]
            with open(os.path.join(folder, f"{name}.sym")) as handle:
                pins = re.findall(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", handle.read(), re.M)
            for x0, y0, x1, y1, pin in pins:
                x = (float(x0) + float(x1)) / 2
                y = (float(y0) + float(y1)) / 2
                lines.append(f"C {{lab_pin.sym}} {x:g} {y:g} 0 0 {{name=l_{pin} lab=top_{pin}}}")
            wrapper = os.path.join(folder, "wrapper.sch")
            with open(wrapper, "w") as handle:
                handle.write("\n".join(lines) + "\n")
            netlisted = xschem(wrapper, folder)
        definition = re.search(rf"^\.subckt {name} (.*)$", netlisted, re.M)
        assert definition, "no subcircuit written for the symbol: " + netlisted[:300]
        assert definition.group(1).split() == ports, f"ports {definition.group(1)} against {ports}"
        instance = re.search(rf"^x1 (.*) {name}$", netlisted, re.M)
        assert instance, "no instance line"
        assert instance.group(1).split() == [f"top_{port}" for port in ports], instance.group(1)
    return run


def first_lines():
    for path in sorted(glob.glob(os.path.join(ROOT, "build/views/*"))):
        with open(path) as handle:
            first = handle.readline()
        assert "written by tupra from cells/" in first, f"{os.path.basename(path)}: {first.strip()}"


names = sorted(os.path.basename(path)[:-6] for path in glob.glob(os.path.join(ROOT, "build/views/*.spice")))
suite = Suite("views")


def built():
    assert names, "no view in build/views; run make first"


suite.case("views were built", built)
suite.case("first lines name generator and dict", first_lines)
for name in names:
    suite.case(f"{name} schematic netlists to the netlist view", schematic_matches(name))
    suite.case(f"{name} symbol takes the netlist's port order", symbol_matches(name))
suite.finish()
