import resource
import subprocess
from pathlib import Path

DONE = "@@kanfold-done@@"
FAILURES = ("error", "timestep too small", "singular matrix", "no convergence", "aborted")


class SimulationError(RuntimeError):
    pass


class Session:
    """One ngspice process in pipe mode, so that a large netlist is expanded once and its
    mismatch draw stays the same across stop, alter and resume."""

    def __init__(self, deck, log):
        self.log = open(log, "w")
        self.started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck)],
            stdin=subprocess.PIPE,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            bufsize=1,
            cwd=Path(deck).parent,
        )
        self.command("set num_threads=1")

    def command(self, text):
        self.process.stdin.write(text + f"\necho {DONE}\n")
        self.process.stdin.flush()
        output = []
        for line in self.process.stdout:
            if line.strip() == DONE:
                break
            output.append(line)
        else:
            self.log.write("".join(output))
            self.log.flush()
            raise SimulationError(f"ngspice ended during '{text.splitlines()[0]}' (see {self.log.name})")
        self.log.write("".join(output))
        self.log.flush()
        for line in output:
            lowered = line.strip().lower()
            if lowered.startswith("warning: vector") or lowered.startswith("note:"):
                continue
            if any(lowered.startswith(word) or f" {word}" in lowered for word in FAILURES):
                raise SimulationError(f"ngspice: '{line.strip()}' during '{text.splitlines()[0]}' (see {self.log.name})")
        return "".join(output)

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.flush()
        self.process.stdin.close()
        rest = self.process.stdout.read()
        self.log.write(rest)
        code = self.process.wait()
        self.log.close()
        if code != 0:
            raise SimulationError(f"ngspice exited with {code} (see {self.log.name})")
        return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - self.started
