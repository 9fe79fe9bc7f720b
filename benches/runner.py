"""Runs of the model bench's decks"""

import os
import re
import shutil
import subprocess
import sys
import time

sys.path.insert(0, os.getcwd())

from measure import MeasureError  # noqa: E402
from measure.report import progress  # noqa: E402

ROOT = os.getcwd()
BENCHES = os.path.join(ROOT, "benches")
SPICEINIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                         "libs.tech", "ngspice", ".spiceinit")
JOBS = 3


def spice_environment():
    """Environment in which the kit's .spiceinit finds its models.

    ngspice reads the .spiceinit beside the deck, then the one in
    SPICE_USERINIT_DIR, and only then the one in the folder it runs in. The
    decks sit in benches/, so the variable is dropped and each run reads the
    kit's .spiceinit of its run folder, as the bench's fits were made with.
    """
    environment = dict(os.environ)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    environment["PDK"] = "ihp-sg13g2"
    environment.pop("SPICE_USERINIT_DIR", None)
    return environment


def number(value, digits=9):
    """A number as a deck parameter."""
    return f"{value:.{digits}g}"


def receiver_top():
    """The rustle subcircuit of spice/rustle.spice, without its includes."""
    with open(os.path.join(ROOT, "spice", "rustle.spice")) as handle:
        lines = handle.read().splitlines()
    starts = [i for i, line in enumerate(lines) if line.startswith(".subckt rustle ")]
    if len(starts) != 1 or ".ends rustle" not in lines[starts[0]:]:
        raise MeasureError("spice/rustle.spice: no single subcircuit rustle")
    stop = lines.index(".ends rustle", starts[0])
    return lines[starts[0]:stop + 1]


class Runner:
    """Decks of benches/ run in folders of their own, at most JOBS at once.

    Each run folder holds the kit's .spiceinit, corner.inc with the corner
    and cells of this run, and the deck's parameters in DECK.param.
    ngspice looks for an include in the folder that it runs in before the
    deck's own folder, so these files serve the deck in benches/ unchanged.
    """

    def __init__(self, folder):
        self.folder = folder
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        if not os.path.isfile(self.netlist):
            raise MeasureError(f"{self.netlist}: no such netlist")
        if not os.path.isfile(SPICEINIT):
            raise MeasureError(f"{SPICEINIT}: the kit's .spiceinit is missing")
        self.running = {}
        self.corner = "\n".join([
            ".include " + self.header,
            ".include " + self.netlist,
            ".include " + os.path.join(ROOT, "spice", "lumped.spice")])

        # Give a run's '.include ../spice/rustle.spice' this corner's cells
        # under the receiver's top level, in place of the project's.
        os.makedirs(os.path.join(folder, "spice"), exist_ok=True)
        self.top = os.path.join(folder, "spice", "rustle.spice")
        with open(self.top, "w") as handle:
            handle.write("* rustle top level on the corner of this run, written by benches/model.py\n\n"
                         + self.corner + "\n\n" + "\n".join(receiver_top()) + "\n")

    def prepare(self, name, deck, parameters=None, files=None):
        """A run folder for a deck, with its parameters and any other files."""
        folder = os.path.join(self.folder, name)
        os.makedirs(folder, exist_ok=True)
        shutil.copy(SPICEINIT, os.path.join(folder, ".spiceinit"))
        written = {"corner.inc": "* Corner and cells of this run, written by benches/model.py\n"
                                 + self.corner + "\n"}
        if parameters is not None:
            lines = [f".param {key}={value}" for key, value in parameters.items()]
            written[deck.replace(".sp", ".param")] = (
                f"* Parameters of benches/{deck} for this run, written by benches/model.py\n"
                + "\n".join(lines) + "\n")
        written.update(files or {})
        for file, text in written.items():
            with open(os.path.join(folder, file), "w") as handle:
                handle.write(text)
        return folder

    def start(self, name, deck, parameters=None, files=None):
        """Prepare a run and start ngspice on it, waiting for a free slot."""
        folder = self.prepare(name, deck, parameters, files)
        while len(self.running) >= JOBS:
            self.poll()
            time.sleep(1)
        log_path = os.path.join(folder, deck.replace(".sp", ".log"))
        log = open(log_path, "w")
        process = subprocess.Popen(["ngspice", "-b", os.path.join(BENCHES, deck)], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT, env=spice_environment())
        self.running[name] = (process, log, log_path, time.time())
        progress(f"started {name} (benches/{deck})")
        return folder

    def poll(self):
        """Collect finished runs, failing on any error."""
        for name, (process, log, log_path, started) in list(self.running.items()):
            if process.poll() is None:
                continue
            log.close()
            del self.running[name]
            check_log(log_path, process.returncode)
            progress(f"finished {name} in {time.time() - started:.0f} s")

    def wait(self, name=None):
        """Wait for one run, or for every run."""
        while (name in self.running) if name else self.running:
            self.poll()
            time.sleep(1)

    def run(self, name, deck, parameters=None, files=None):
        """Run one deck to its end."""
        folder = self.start(name, deck, parameters, files)
        self.wait(name)
        return folder


def check_log(path, returncode):
    """Fail on a non-zero exit or an error line in an ngspice log."""
    with open(path) as handle:
        text = handle.read()
    bad = [line for line in text.splitlines()
           if re.search(r"\berror\b|failed|singular matrix|timestep too small", line, re.I)]
    if returncode != 0 or bad:
        raise MeasureError(f"{path}: ngspice exit {returncode}; " + "; ".join(bad[:5]))


def echoed(path, name):
    """A value that a deck echoed as 'name = number' into its log."""
    with open(path) as handle:
        found = re.findall(rf"^{name} = (\S+)$", handle.read(), re.M)
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} lines give {name}")
    return float(found[0])



def run_commit():
    """Commit of the clone, marked when tracked files have changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                 cwd=ROOT, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (no git)"
    return head + (" with uncommitted changes" if changed else "")

