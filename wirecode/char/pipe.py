import shutil
import subprocess
from pathlib import Path

from . import measure
from .errors import CharFailure
from .corners import SPICEINIT


class PipeError(CharFailure):
    pass


class Session:
    """One ngspice process in pipe mode, so that a search can decide between runs."""

    def __init__(self, folder, deck):
        self.folder = Path(folder)
        shutil.rmtree(self.folder, ignore_errors=True)
        self.folder.mkdir(parents=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        (self.folder / "deck.sp").write_text(deck)
        if shutil.which("ngspice") is None:
            raise PipeError("ngspice is not on PATH")
        self.log = open(self.folder / "ngspice.out", "w")
        self.process = subprocess.Popen(["ngspice", "-p", "deck.sp"], cwd=self.folder, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.count = 0
        self.runs = 0
        self.command("set wr_singlescale", "set wr_vecnames", "option numdgt=8")

    def command(self, *lines):
        """Send commands and return what they printed, prompts left out."""
        self.count += 1
        marker = f"@@ {self.count}"
        try:
            self.process.stdin.write("\n".join(lines) + f"\necho {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise PipeError(f"{self.folder}: ngspice has stopped") from None
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise PipeError(f"{self.folder}: ngspice stopped during '{lines[0]}'")
            if line.strip() == marker:
                break
            if not line.startswith("ngspice "):
                output.append(line.rstrip())
            self.log.write(line)
        errors = [line for line in output if "error" in line.lower() and "error(s)" not in line.lower()]
        if errors:
            raise PipeError(f"{self.folder}: ngspice: {errors[0]}")
        return output

    def transient(self, name, stop, step, vectors, alters=()):
        """One transient after the given alters; returns the path of its wrdata file."""
        self.runs += 1
        path = self.folder / f"{name}.txt"
        self.command(*alters, f"tran {step / 10:.4e} {stop:.6e} 0 {step:.4e}",
                     f"wrdata {path.name} {' '.join(vectors)}", "destroy all")
        return path

    def waves(self, name, stop, step, vectors, alters=()):
        """One transient in ns after the alters; its vectors, with time in ns."""
        path = self.transient(name, (stop + 0.1) * 1e-9, step * 1e-9, vectors, alters)
        wave = measure.read_wrdata(path, vectors)
        wave["time"] = wave["time"] * 1e9
        path.unlink()
        return wave

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
        return False


def pwl(points):
    return "[ " + " ".join(f"{t * 1e-9:.6e} {v:g}" for t, v in points) + " ]"
