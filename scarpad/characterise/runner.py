# ----------------------------------------------------------------------------
# runner.py    ngspice runs, one folder and one thread each
# ----------------------------------------------------------------------------

import os
import re
import resource
import shutil
import subprocess
from concurrent.futures import FIRST_EXCEPTION, ProcessPoolExecutor, wait
from pathlib import Path

from scarpad import ScarpadError
from scarpad.characterise.corners import model_header

# ngspice reports most faults in its log and still exits 0; a warning is a
# fault too, since ngspice warns and goes on when it drops a netlist line or
# is asked for a vector that does not exist
FAULT = re.compile(r"^\s*(error|fatal|warning|.*could not find|.*not found|.*singular matrix|"
                   r".*timestep too small)",
                   re.IGNORECASE | re.MULTILINE)

OPTIONS = ".option method=gear reltol=1e-4"

# The cells hold thick-oxide MOS, rppd and cap_cmim only.  The low-voltage
# MOS and bipolar sections take about 0.27 s of every run to parse and model
# no device of theirs, so they are left out.
CELL_FAMILIES = ("mos_hv", "res", "cap", "dio")


def write_spice_init(folder, kit="ihp-sg13g2"):
    """An ngspice start-up file that loads the kit's compiled models, for
    SPICE_USERINIT_DIR, so that no run depends on HOME."""
    from scarpad.kit import kit_root
    osdi = sorted((kit_root(kit) / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not osdi:
        raise ScarpadError(f"kit {kit} has no compiled OSDI models")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def deck_head(title, corner, netlist_line, options=OPTIONS):
    """Title, models, cell netlist, options and supplies of a deck."""
    return [f"* {title}", model_header(corner, families=CELL_FAMILIES), netlist_line, options,
            "VVDD vdd 0 {vdd}", "VVSS vss 0 0"]


def prepare_run(folder, deck, label, init):
    """Run folder with its deck, and the environment of one ngspice thread."""
    if shutil.which("ngspice") is None:
        raise ScarpadError(f"{label}: ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    return folder, dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(init))


def children_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def record_cpu(folder, before):
    (Path(folder) / "cpu_seconds").write_text(f"{children_cpu_seconds() - before:.3f}\n")


def run_ngspice(folder, deck, label, init):
    """Run one deck in its own folder; the log is folder/run.log."""
    folder, environment = prepare_run(folder, deck, label, init)
    log = folder / "run.log"
    before = children_cpu_seconds()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=environment)
    record_cpu(folder, before)
    text = log.read_text(errors="replace")
    fault = FAULT.search(text)
    if result.returncode != 0 or fault:
        reason = fault.group(0).strip() if fault else f"exit status {result.returncode}"
        raise ScarpadError(f"{label}: ngspice failed ({reason}), see {log}")
    return text


def printed_value(text, name, label):
    """A value that the deck printed as 'name = number'."""
    match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if not match:
        raise ScarpadError(f"{label}: ngspice printed no {name}")
    try:
        return float(match.group(1))
    except ValueError:
        raise ScarpadError(f"{label}: {name} = {match.group(1)} is not a number") from None


def run_pool(tasks, jobs):
    """Call each (function, arguments) in a process pool; the first failure
    stops the rest and is raised."""
    jobs = max(1, min(jobs, len(tasks)))
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in tasks]
        done, pending = wait(futures, return_when=FIRST_EXCEPTION)
        for future in pending:
            future.cancel()
        for future in futures:
            if future.done() and not future.cancelled() and future.exception() is not None:
                raise future.exception()
        return [future.result() for future in futures]


class Session:
    """One ngspice process in pipe mode, for a search that runs many
    transients of one deck; each step writes its waveforms to a file."""

    def __init__(self, folder, deck, label, init):
        self.folder, environment = prepare_run(folder, deck, label, init)
        self.label = label
        self.log = open(self.folder / "run.log", "w")
        self.count = 0
        self.before = children_cpu_seconds()
        self.process = subprocess.Popen(["ngspice", "-p", "run.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=environment)

    def run(self, commands):
        """Send commands, wait for them to finish and return what ngspice printed."""
        self.count += 1
        marker = f"scarpad_step_{self.count}_done"
        self.process.stdin.write("\n".join(commands + [f"echo {marker}"]) + "\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                text = "".join(lines)
                fault = FAULT.search(text)
                if fault:
                    raise ScarpadError(f"{self.label}: ngspice failed ({fault.group(0).strip()}), "
                                       f"see {self.folder / 'run.log'}")
                return text
            lines.append(line)
        raise ScarpadError(f"{self.label}: ngspice ended before step {self.count}, see {self.folder / 'run.log'}")

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            for line in self.process.stdout:
                self.log.write(line)
            self.process.wait()
        record_cpu(self.folder, self.before)
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        if exception[0] is not None and self.process.poll() is None:
            self.process.kill()
        self.close()
