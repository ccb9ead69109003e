"""Block runs for the command benches: each deck runs in its own folder through the corner's
header and netlist, and a log that shows a failed or doubtful solution ends the bench."""

import fcntl
import hashlib
import math
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import spectrum  # noqa: E402

# a transient operating point or a failed gmin step is no result here, unless the deck checks
# its own operating point
FAILURES = ("transient op started", "error", "timestep too small")
STEPPING = "gmin stepping failed"
UNSOLVED = "operating point could not be simulated"


class BenchError(Exception):
    pass


def emf(pin_dbm):
    """Amplitude of a 50 ohm source that makes pin_dbm available."""
    return 2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (pin_dbm / 10))


class Corner:
    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise BenchError(f"{missing} is not set; run this through signoff") from None
        top = [line for line in (ROOT / "cells" / "canalmixer.sp").read_text().splitlines()
               if not line.lower().startswith(".include")]
        self.top = self.folder / "canalmixer_top.sp"
        self.top.write_text("\n".join(top) + "\n")
        self.lock = threading.Lock()
        self.running = set()
        self.stopped = False

    def stop(self):
        """Ends every run in progress and refuses new ones, once the bench has failed."""
        with self.lock:
            self.stopped = True
            for process in self.running:
                process.kill()

    def nominal_header(self):
        """The corner's header with each mismatch library section replaced by its nominal one."""
        text = self.header.read_text()
        nominal = re.sub(r"^(\.lib\s+\S+\s+\S+?)_mismatch[ \t]*$", r"\1", text, flags=re.MULTILINE | re.IGNORECASE)
        path = self.folder / "header_nominal.spice"
        path.write_text(nominal)
        return path

    def simulate(self, name, deck_text, params, csparams=None, header=None, checks_state=False, options=None, folder=None):
        """Runs one deck in its own folder. checks_state is for a deck that tests its own operating
        point, which may then come from source stepping after gmin stepping failed."""
        folder = folder or self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        lines = [f".include {header or self.header}", f".include {self.netlist}", f".include {self.top}"]
        if options:
            lines.append(f".option {options}")
        lines += [f".param {key}={value:.9g}" for key, value in params.items()]
        lines += [f".csparam {key}={value:.9g}" for key, value in (csparams or {}).items()]
        (folder / "circuit.inc").write_text("\n".join(lines) + "\n")
        (folder / "deck.sp").write_text(deck_text)
        # ngspice's notes on stderr would otherwise land inside the printed figures of stdout
        with open(folder / "run.log", "w") as log, open(folder / "run.err", "w") as notes:
            with self.lock:
                if self.stopped:
                    raise BenchError(f"{name}: not run, as another run of the bench failed")
                process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=notes)
                self.running.add(process)
            status = process.wait()
            with self.lock:
                self.running.discard(process)
            if self.stopped:
                raise BenchError(f"{name}: stopped, as another run of the bench failed")
        text = (folder / "run.log").read_text(errors="replace")
        both = text + (folder / "run.err").read_text(errors="replace")
        for pattern in FAILURES + (() if checks_state else (STEPPING,)):
            if pattern in both.lower():
                raise BenchError(f"{name}: the simulation log says '{pattern}' (see {folder / 'run.log'} and run.err)")
        if status != 0:
            raise BenchError(f"{name}: ngspice exited {status} (see {folder / 'run.log'})")
        return folder, text

    def shared(self, name, deck_text, params, csparams=None, checks_state=False, options=None):
        """A run on the nominal header that every mismatch sample of this corner makes unchanged.
        Its folder sits beside the samples' own and is named by a digest of every line the run reads
        (header, netlist, top level, deck and parameters), so only identical runs share it. The first
        sample to need it runs it under the folder's lock; the others wait for the lock and read its
        result, or meet the same failure. The seed option and the header's title line, the only lines
        in which the samples' nominal headers differ, are left out: a nominal run draws nothing."""
        header = "\n".join(line for line in self.nominal_header().read_text().splitlines()
                           if not line.startswith("*"))
        header = re.sub(r"\bseed=\d+\s*", "", header)
        inputs = [header, self.netlist.read_text(), self.top.read_text(), deck_text,
                  repr(sorted(params.items())), repr(sorted((csparams or {}).items())), repr(options)]
        digest = hashlib.sha256("\0".join(inputs).encode()).hexdigest()[:16]
        folder = self.folder.parent / f"shared_{self.folder.name.split('_sample_')[0]}_{name}_{digest}"
        folder.mkdir(parents=True, exist_ok=True)
        with open(folder / "lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            failed = folder / "failed"
            if failed.exists():
                raise BenchError(failed.read_text())
            if not (folder / "done").exists():
                (folder / "header.spice").write_text(header + "\n")
                (folder / "cells.spice").write_text(inputs[1])
                (folder / "canalmixer_top.sp").write_text(inputs[2])
                shared = Corner.__new__(Corner)
                shared.__dict__.update(self.__dict__, header=folder / "header.spice", netlist=folder / "cells.spice",
                                       top=folder / "canalmixer_top.sp")
                try:
                    shared.simulate(name, deck_text, params, csparams, checks_state=checks_state, options=options, folder=folder)
                except BenchError as error:
                    # the samples' gmin retries look for ngspice's own words in the message
                    failed.write_text(f"{error}" + (f" (ngspice: the {UNSOLVED})" if UNSOLVED in run_logs(folder).lower() else ""))
                    raise BenchError(failed.read_text()) from None
                (folder / "done").write_text("")
        return folder, (folder / "run.log").read_text(errors="replace")


def run_logs(folder):
    """A run's stdout and stderr, as far as they were written."""
    return "".join((folder / name).read_text(errors="replace") for name in ("run.log", "run.err") if (folder / name).exists())


def body(path):
    """A bench deck's lines without its includes and its own supply, which the corner's header sets."""
    lines = (ROOT / path).read_text().splitlines()
    return [line for line in lines if not re.match(r"\.(include|param\s+vdd\s*=)", line.strip(), re.IGNORECASE)]


def deck(path):
    """A bench deck with the run's circuit.inc in place of its includes."""
    lines = body(path)
    return "\n".join([lines[0], ".include circuit.inc", *lines[1:], ""])


def conversion_deck(mode):
    return "\n".join([f"Canalmixer conversion gain, {mode} mode", ".include circuit.inc", *body("benches/conversion.inc"), ".end", ""])


def read(folder, columns, name="record.dat"):
    return spectrum.load_record(folder / name, columns)


def printed(text, name):
    match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
    if not match:
        raise BenchError(f"the log does not print {name}")
    return float(match.group(1))
