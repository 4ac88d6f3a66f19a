"""ngspice runs of the model's block decks at signoff's corner."""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# lines of an ngspice log that void a run
FAILURE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                     r"no such (command|vector)|unable to open|mismatched|too (few|many) parameters",
                     re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n?", re.IGNORECASE | re.MULTILINE | re.DOTALL)
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
COSIM = re.compile(r'(sim_args\s*=\s*\[\s*")([^"]+)(")')


class SpiceError(Exception):
    pass


def environment_path(name):
    value = os.environ.get(name)
    if not value:
        raise SpiceError(f"{name} is not set; the model runs as a signoff command bench")
    path = Path(value)
    if not path.is_file():
        raise SpiceError(f"{name} names {path}, which does not exist")
    return path


def defined(text):
    return {match.group(1).lower() for match in SUBCIRCUIT.finditer(text)}


def flatten(path, given, seen=()):
    """The deck's text with the project's includes read in and the cells that signoff gives left out."""
    if not path.is_file():
        raise SpiceError(f"missing deck file {path}")
    text = path.read_text()
    text = SUBCIRCUIT.sub(lambda match: "" if match.group(1).lower() in given else match.group(0), text)

    def read(match):
        other = ROOT / match.group(1)
        if other in seen:
            return ""
        return flatten(other, given, (*seen, path))

    return INCLUDE.sub(read, text).replace("$ROOT", str(ROOT))


def header_at(folder, header, temperature):
    """The corner's header at another temperature, for a seed operating point."""
    text = Path(header).read_text()
    moved, count = re.subn(r"^\.temp\s+\S+", f".temp {temperature:g}", text, flags=re.M | re.I)
    if count != 1:
        raise SpiceError(f"{header} holds {count} .temp lines, not one")
    path = Path(folder) / f"header_{temperature:g}c.spice"
    path.write_text(moved)
    return path


def header_temperature(header):
    found = re.findall(r"^\.temp\s+(\S+)", Path(header).read_text(), flags=re.M | re.I)
    if len(found) != 1:
        raise SpiceError(f"{header} holds {len(found)} .temp lines, not one")
    return float(found[0])


def warm_header(folder, header):
    """The corner's header at 27 C: on the ss models at -40 C and 1.08 V no stepping of ngspice reaches
    the servo benches' operating point from scratch, and the transient fallback leaves their servos
    unsettled."""
    return header_at(folder, header, 27)


def nodesets(dump):
    """.nodeset lines from a 'print all' of an operating point; internal device nodes left out."""
    lines = []
    for line in Path(dump).read_text().splitlines():
        name, _, value = line.partition(" = ")
        if value and "#" not in name:
            lines.append(f".nodeset v({name.strip()})={value.strip()}")
    if not lines:
        raise SpiceError(f"no node voltages in {dump}")
    return lines


def run(template, folder, name, header=None, extra=(), control=None):
    """Run a deck of model/ or benches/ in folder with signoff's header and cells; returns the log.
    header replaces signoff's, extra lines follow the includes, control replaces the control block."""
    header = Path(header) if header else environment_path("SIGNOFF_HEADER")
    netlist = environment_path("SIGNOFF_NETLIST")
    cells = netlist.read_text()
    body = flatten(ROOT / template, defined(cells))
    if control is not None:
        body, count = re.subn(r"^\.control\n.*?^\.endc\n", lambda _: control, body, flags=re.S | re.M)
        if count != 1:
            raise SpiceError(f"{template} holds {count} control blocks, not one")
    title, _, body = body.partition("\n")

    # ngspice lowers the case of a sim_args path, so the co-simulation image is linked beside the deck
    def link(match):
        image = Path(match.group(2))
        if not image.is_file():
            raise SpiceError(f"missing co-simulation image {image}; run make cosim")
        place = folder / f"cosim_{image.name}"
        place.unlink(missing_ok=True)
        place.symlink_to(image)
        return f"{match.group(1)}./{place.name}{match.group(3)}"

    body = COSIM.sub(link, body)
    deck = folder / f"{name}.sp"
    standard = Path(os.environ.get("PDK_ROOT", "/nonexistent"), STANDARD_CELLS)
    if not standard.is_file():
        raise SpiceError(f"missing the kit's standard-cell netlist {standard}")
    lines = "".join(f"{line}\n" for line in extra)
    deck.write_text(f"{title}\n.include \"{header}\"\n.include \"{netlist}\"\n.include \"{standard}\"\n{lines}{body}")
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT, env=os.environ | {"OPENBLAS_NUM_THREADS": "1"})
    text = log.read_text(errors="replace")
    failure = FAILURE.search(text)
    if done.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit code {done.returncode}"
        raise SpiceError(f"ngspice failed on {deck}: {reason}; see {log}")
    return text


def rusage(text):
    """Timepoints, iterations and analysis time that 'rusage all' printed."""
    found = {}
    for key, pattern in (("iterations", r"Total iterations = (\d+)"),
                         ("timepoints", r"Transient timepoints = (\d+)"),
                         ("seconds", r"Total analysis time \(seconds\) = (\S+)")):
        match = re.search(pattern, text)
        if match:
            found[key] = float(match.group(1))
    return found
