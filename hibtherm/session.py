"""ngspice pipe session"""

import subprocess

from hibtherm.measure import SimulationError, TransientStall

_MARK = "hibtherm_session_mark"


class Session:
    """One ngspice process in pipe mode, driven command by command.

    A mismatch sample keeps its draw for as long as the process lives, so a
    trim search runs all its transients in one session.
    """

    def __init__(self, deck, cwd, log):
        self._log = open(log, "w")
        self._process = subprocess.Popen(
            ["ngspice", "-p", str(deck)],
            cwd=cwd,
            stdin=subprocess.PIPE,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            bufsize=1,
        )
        self.command("echo loaded")

    def command(self, text):
        """Send lines and return what ngspice printed for them."""
        process = self._process
        try:
            process.stdin.write(f"{text}\necho {_MARK}\n")
            process.stdin.flush()
        except BrokenPipeError as error:
            raise SimulationError("ngspice exited") from error
        lines = []
        while True:
            line = process.stdout.readline()
            if not line:
                raise SimulationError("ngspice exited before the command finished")
            self._log.write(line)
            if line.strip() == _MARK:
                break
            lines.append(line.rstrip("\n"))
        for line in lines:
            lowered = line.lower()
            if "timestep too small" in lowered:
                raise TransientStall(f"ngspice: {line.strip()}")
            if lowered.startswith("error"):
                raise SimulationError(f"ngspice: {line.strip()}")

            # A fallback operating point leaves latches undecided
            if "transient op started" in lowered:
                raise SimulationError("ngspice: the operating point needed the transient fallback")
        return lines

    def close(self):
        if self._process.poll() is None:
            try:
                self._process.stdin.write("quit\n")
                self._process.stdin.close()
            except BrokenPipeError:
                pass
            self._process.wait()
        self._log.close()
        return self._process.returncode

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
