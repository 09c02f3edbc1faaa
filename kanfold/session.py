import fcntl
import itertools
import os
import subprocess
import time
from pathlib import Path

DONE = "@@kanfold-done@@"
FAILURES = ("error", "timestep too small", "singular matrix", "no convergence", "aborted")


SESSION_GIB = 2.6
SLOT_FOLDER = Path("/tmp/kanfold-ngspice-slots")
MEMINFO = Path("/proc/meminfo")
POLL_SECONDS = 5

# 0.100, 0.183, 0.341, 0.591 and 0.409 cycles a wall second at 1, 2, 4, 6 and 8 sessions (kanfold.cost, 2026-12-22)
PAYING_SESSIONS = 6


class SimulationError(RuntimeError):
    pass


def memory_kib(name, meminfo=None):
    lines = Path(meminfo or MEMINFO).read_text().splitlines()
    found = [line.split() for line in lines if line.startswith(f"{name}:")]
    if len(found) != 1 or len(found[0]) != 3 or found[0][2] != "kB" or not found[0][1].isdigit():
        raise SimulationError(f"no {name} in kB in {meminfo or MEMINFO}")
    return int(found[0][1])


def machine_slots(meminfo=None, cores=None):
    # A converter session peaks at 2.56 GB, and signoff starts every bench run at once, so the
    # number of sessions on the machine is bounded by its memory as well as its cores.
    by_memory = int(memory_kib("MemTotal", meminfo) / 2**20 / SESSION_GIB) - 1
    return max(1, min(cores or os.cpu_count() or 1, by_memory))


def slot_count(meminfo=None, cores=None):
    return min(machine_slots(meminfo, cores), PAYING_SESSIONS)


class Slots:
    """Machine-wide slots for ngspice sessions, taken all at once for one bench run, so that runs
    waiting for memory never hold part of what another run needs. Runs wait by weight, the
    converter cycles of their longest session, heaviest first, so that the longest runs start
    first and a run needing one slot never overtakes one that needs two. A run registers when it
    starts, before its preparation, to keep its place. Only the cost measurement takes its slots
    uncapped, up to the memory bound, because it must also time more sessions than pay."""

    tickets = itertools.count()

    def __init__(self, count, weight, capped=True):
        self.count = count
        self.weight = weight
        self.capped = capped
        self.files = []
        self.ticket = None

    def register(self):
        if self.ticket is None:
            SLOT_FOLDER.mkdir(exist_ok=True)
            name = f"ticket.{os.getpid()}.{next(Slots.tickets)}"
            # written aside and renamed, so that no reader sees a half-written ticket
            draft = SLOT_FOLDER / f"draft.{name}"
            draft.write_text(f"{self.weight} {time.time_ns()}")
            self.ticket = SLOT_FOLDER / name
            os.replace(draft, self.ticket)
        return self

    def first(self):
        waiting = []
        for path in SLOT_FOLDER.glob("ticket.*"):
            try:
                weight, created = (int(value) for value in path.read_text().split())
            except (OSError, ValueError):
                continue
            if not alive(int(path.name.split(".")[1])):
                path.unlink(missing_ok=True)
                continue
            waiting.append((-weight, created, path.name))
        return bool(waiting) and min(waiting)[2] == self.ticket.name

    def __enter__(self):
        total = slot_count() if self.capped else machine_slots()
        if self.count > total:
            raise SimulationError(f"a run needs {self.count} ngspice sessions and the machine holds {total}")
        self.register()
        while True:
            if self.first():
                taken = []
                for index in range(total):
                    handle = open(SLOT_FOLDER / f"slot{index}", "a")
                    try:
                        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    except BlockingIOError:
                        handle.close()
                        continue
                    taken.append(handle)
                    if len(taken) == self.count:
                        self.files = taken
                        self.ticket.unlink()
                        self.ticket = None
                        return self
                for handle in taken:
                    handle.close()
            time.sleep(POLL_SECONDS)

    def __exit__(self, *exc):
        for handle in self.files:
            handle.close()
        self.files = []
        if self.ticket is not None:
            self.ticket.unlink(missing_ok=True)
            self.ticket = None


def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


class Session:
    """One ngspice process in pipe mode, so that a large netlist is expanded once and its
    mismatch draw stays the same across stop, alter and resume."""

    def __init__(self, deck, log):
        self.log = open(log, "w")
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

        # this session's own CPU time: several sessions of one bench end in the same process, so
        # the children's total would count each earlier one again
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = code = os.waitstatus_to_exitcode(status)
        self.log.close()
        if code != 0:
            raise SimulationError(f"ngspice exited with {code} (see {self.log.name})")
        return usage.ru_utime + usage.ru_stime
