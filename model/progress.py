# ==============================================================================
# progress.py    step log of a long bench in its run folder
# ==============================================================================

import time
from pathlib import Path

from model.characterise import cpu_seconds

FILE_NAME      = "progress.txt"
TRANSIENT_STEP = 0.05       # share of the stop time between transient lines


class Progress:
    """Lines of elapsed wall time, CPU seconds and a message, written as a bench goes.

    The CPU column counts this process, the runs it has waited for and the batch run
    still going, when one is.
    """

    def __init__(self, folder, clock=time.monotonic, cpu=cpu_seconds):
        self.path = Path(folder) / FILE_NAME
        self.clock = clock
        self.cpu = cpu
        self.start = clock()
        self.path.parent.mkdir(parents=True, exist_ok=True)
        self.path.write_text("")

    def line(self, message, running_cpu=0.0):
        elapsed = int(self.clock() - self.start)
        cpu = self.cpu() + (running_cpu or 0.0)
        text = f"{elapsed // 60:4d}:{elapsed % 60:02d} wall {cpu:7.0f} CPU-s  {message}\n"
        with open(self.path, "a") as log:
            log.write(text)

    def transient(self, name, stop):
        """Callback for spice.run that writes a line every TRANSIENT_STEP of the stop time."""
        if not stop > 0:
            raise ValueError(f"{name}: stop time {stop!r} is not positive")
        written = 0

        def report(simulated, running_cpu):
            nonlocal written
            share = simulated / stop
            reached = int(share / TRANSIENT_STEP + 1e-9)
            if reached <= written:
                return
            written = reached
            self.line(f"{name} {100 * min(share, 1.0):3.0f}%  {1e9 * simulated:.2f} of "
                      f"{1e9 * stop:.2f} ns simulated", running_cpu)

        return report


class Silent:
    """Stands in for Progress where a caller keeps no log."""

    def line(self, message, running_cpu=0.0):
        pass

    def transient(self, name, stop):
        return None
