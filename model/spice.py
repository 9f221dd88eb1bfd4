"""ngspice runs of the model bench, each in its own folder, with the corner's header and cells."""

import glob
import os
import re
import subprocess
import time

from measure import oplog
from measure.reader import MeasureError

from model.netlist import ROOT

ERRORS = ("Error", "ERROR", "could not be simulated", "Timestep too small", "timestep too small")


class Corner:
    def __init__(self, header, netlist, name="tt", vdd=1.2):
        for path in (header, netlist):
            if not os.path.isfile(path):
                raise MeasureError(f"cannot read {path}")
        self.header = os.path.abspath(header)
        self.netlist = os.path.abspath(netlist)
        self.name = name
        self.vdd = vdd

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise MeasureError(f"{', '.join(missing)} not set; the model bench runs under signoff "
                               "or with these set by hand")
        corner = cls(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                     os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]))
        corner.check(os.environ.get("SIGNOFF_TEMP"))
        return corner

    def check(self, temperature=None):
        """The header must set the corner's supply and temperature, and the cells must be subcircuits."""
        with open(self.header) as text:
            header = text.read().lower()
        supply = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", header, re.MULTILINE)
        if not supply or abs(float(supply.group(1)) - self.vdd) > 1e-9:
            raise MeasureError(f"{self.header} does not set vdd to {self.vdd} V")
        if temperature is not None:
            found = re.search(r"^\.temp\s+(\S+)", header, re.MULTILINE)
            if not found or abs(float(found.group(1)) - float(temperature)) > 1e-9:
                raise MeasureError(f"{self.header} does not set the temperature to {temperature} C")
        with open(self.netlist) as text:
            cells = text.read().lower()
        if ".subckt" not in cells and ".include" not in cells:
            raise MeasureError(f"{self.netlist} holds no subcircuits")

    def temperature(self):
        """The temperature that the header sets, in C."""
        with open(self.header) as text:
            found = re.search(r"^\.temp\s+(\S+)", text.read().lower(), re.MULTILINE)
        if not found:
            raise MeasureError(f"{self.header} sets no temperature")
        return float(found.group(1))


def spiceinit(folder):
    osdi = sorted(glob.glob(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                         "ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi")))
    if not osdi:
        raise MeasureError("no osdi models under $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    with open(os.path.join(folder, ".spiceinit"), "w") as init:
        init.write("\n".join(lines) + "\n")


def deck(title, corner, body):
    # the filter's starting guesses follow the temperature through temp_c
    return "\n".join([f"* {title}", f".include {corner.header}", f".include {corner.netlist}",
                      f".param temp_c={corner.temperature():g}", body, ".end", ""])


def start(folder, text, minutes=15):
    """Write FOLDER/run.sp and start ngspice on it; finish() waits and checks."""
    os.makedirs(folder, exist_ok=True)
    spiceinit(folder)
    with open(os.path.join(folder, "run.sp"), "w") as run:
        run.write(text)
    log = open(os.path.join(folder, "run.log"), "w")
    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=folder, OMP_NUM_THREADS="1")
    process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT, env=environment)
    return folder, process, log, time.time(), minutes


def finish(job):
    folder, process, log, began, minutes = job
    try:
        code = process.wait(timeout=60 * minutes - (time.time() - began))
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise MeasureError(f"{folder}: ngspice ran past {minutes} minutes")
    finally:
        log.close()
    if code != 0:
        raise MeasureError(f"{folder}: ngspice exited with {code}, see run.log")
    with open(os.path.join(folder, "run.log"), errors="replace") as text:
        for line in text:
            if line.startswith(ERRORS) or "could not be simulated" in line:
                raise MeasureError(f"{folder}: ngspice reported '{line.strip()}'")
    oplog.check(folder)
    return folder


def run_all(jobs, workers):
    """Run (folder, text) pairs, at most WORKERS at a time; every failure is raised."""
    pending = list(jobs)
    running = []
    failures = []
    done = []
    while pending or running:
        while pending and len(running) < workers:
            running.append(start(*pending.pop(0)))
        job = running.pop(0)
        try:
            done.append(finish(job))
        except MeasureError as error:
            failures.append(str(error))
    if failures:
        raise MeasureError("; ".join(failures))
    return done
