"""ngspice runs for the Python benches"""

import re
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
PROGRESS = re.compile(r"Reference value\s*:\s*([-+]?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?)\s")


class RunError(Exception):
    pass


def start(name, lines, folder):
    """Write the deck into its own folder and start ngspice on it in batch mode."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    log = open(folder / "ngspice.log", "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return name, folder, process, log


def finish(started):
    """Wait for a run and return its log, failing on a bad exit or any error line."""
    name, folder, process, log = started
    code = process.wait()
    log.close()
    text = (folder / "ngspice.log").read_text()
    check(name, code, text, folder / "ngspice.log")
    return text


def check(name, code, text, path):
    errors = measure.log_errors(text)
    for line in errors[:10]:
        print(f"{name}: ngspice logged: {line}", flush=True)
    if code != 0 or errors:
        raise RunError(f"{name}: ngspice failed (exit {code}, {len(errors)} error lines); see {path}")


def run_watched(name, deck, stop, report_seconds=60.0):
    """Run a deck that ends in quit interactively, printing the simulated time as it goes."""
    deck = Path(deck)
    folder = deck.parent
    began = time.monotonic()
    latest = [0.0]

    def follow(stream, log):
        buffer = ""
        while True:
            chunk = stream.read(256)
            if not chunk:
                break
            log.write(chunk.replace("\r", "\n"))
            buffer = (buffer + chunk)[-512:]
            found = PROGRESS.findall(buffer)
            if found:
                latest[0] = float(found[-1])

    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.Popen(["ngspice", deck.name], cwd=folder, stdin=subprocess.DEVNULL,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        reader = threading.Thread(target=follow, args=(process.stdout, log), daemon=True)
        reader.start()
        while process.poll() is None:
            deadline = time.monotonic() + report_seconds
            while process.poll() is None and time.monotonic() < deadline:
                time.sleep(1.0)
            if process.poll() is None:
                minutes = (time.monotonic() - began) / 60
                print(f"{name}: {latest[0] * 1e6:.2f} of {stop * 1e6:.2f} us simulated after {minutes:.1f} min",
                      flush=True)
        reader.join()
    text = (folder / "ngspice.log").read_text()
    check(name, process.returncode, text, folder / "ngspice.log")
    print(f"{name}: ngspice took {(time.monotonic() - began) / 60:.1f} min", flush=True)
    return text
