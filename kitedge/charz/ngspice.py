"""A long-lived ngspice session (pipe mode): load the models once, then alter and rerun."""
from __future__ import annotations

import re
from pathlib import Path

from .. import spice

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MARK = "@@KITEDGE_DONE@@"


class SimError(RuntimeError):
    pass


class Session:
    """ngspice -p on a deck with supplies VXPWR/VXGND/VXPB/VXNB, one pulse source VI<pin> per
    input, load capacitor CL<pin> per output, and X1 = the cell wired by port name."""

    def __init__(self, workdir: Path, netlist: Path, subckt: str, ports: list[str],
                 inputs: list[str], outputs: list[str], model: str, temp: float, vdd: float):
        self.wd = Path(workdir)
        self.wd.mkdir(parents=True, exist_ok=True)
        self.vdd = vdd
        lines = [f"* kitedge characterization bench {subckt}",
                 spice.lib_line(model), ".option scale=1.0u", f".temp {temp}",
                 f".include {Path(netlist).resolve()}",
                 f"VXPWR VPWR 0 {vdd}", "VXGND VGND 0 0", f"VXPB VPB 0 {vdd}", "VXNB VNB 0 0"]
        for p in inputs:
            lines.append(f"VI{p} {p} 0 pulse(0 0 1n 10p 10p 1n 2n)")
        for p in outputs:
            lines.append(f"CL{p} {p} 0 1f")
        lines.append(f"X1 {' '.join(ports)} {subckt}")
        lines.append(".end")
        deck = self.wd / "bench.sp"
        deck.write_text("\n".join(lines) + "\n")
        self.log = open(self.wd / "ngspice.log", "w")
        # kitedge.spice: the kit's init file beside the deck, with one thread (ngspice runs
        # BSIM4 on 2 OpenMP threads unless told: with two sessions on two cores the
        # spinning threads made a transient 40x slower); ngspice -p; its thread count read
        self.proc = spice.Pipe(self.wd, deck.name)
        self.p = self.proc.p
        self.cmd("set nomoremode")
        self.n_tran = 0

    def cmd(self, c: str) -> str:
        try:
            self.p.stdin.write(c + f"\necho {MARK}\n")
            self.p.stdin.flush()
        except OSError:
            raise SimError(f"{self.proc.ended()}, before: {c}") from None
        out = []
        for line in self.p.stdout:
            if line.strip() == MARK:
                break
            out.append(line)
        else:
            raise SimError(f"{self.proc.ended()}, during: {c}\n{''.join(out)[-2000:]}")
        text = "".join(out)
        self.log.write(text)
        return text

    def pulse(self, pin: str, v1, v2, td, tr, tf, pw, per):
        self.cmd(f"alter @VI{pin}[pulse] = [ {v1} {v2} {td}n {tr}n {tf}n {pw}n {per}n ]")

    def const(self, pin: str, level: int):
        v = self.vdd if level else 0.0
        self.pulse(pin, v, v, 1, 0.01, 0.01, 1, 2)

    def load(self, pin: str, cap_pf: float):
        self.cmd(f"alter CL{pin} = {cap_pf}p")

    def tran(self, stop_ns: float):
        step = max(0.001, stop_ns / 1000)
        self.cmd("destroy all")
        out = self.cmd(f"tran {step}n {stop_ns}n")
        if "rror" in out and "simulation(s) aborted" in out:
            raise SimError(out[-2000:])
        self.n_tran += 1

    def meas(self, spec: str) -> float | None:
        """`meas tran m <spec>`; None when the measurement fails."""
        out = self.cmd(f"meas tran m {spec}")
        m = re.search(rf"^m\s*=\s*({_NUM})", out, re.M)
        return float(m.group(1)) if m else None

    def op_supply_current(self) -> float:
        """DC operating point; current drawn from VPWR and VPB (A, positive = drawn)."""
        self.cmd("destroy all")
        self.cmd("op")
        out = self.cmd("print vxpwr#branch vxpb#branch")
        a = re.search(rf"vxpwr#branch\s*=\s*({_NUM})", out)
        b = re.search(rf"vxpb#branch\s*=\s*({_NUM})", out)
        if not (a and b):
            raise SimError("op: no supply current\n" + out[-1000:])
        return -(float(a.group(1)) + float(b.group(1)))

    @property
    def peak_threads(self) -> int:
        """Highest thread count of the ngspice process so far (read from /proc)."""
        return self.proc.peak_threads

    def close(self):
        """quit, end of input, wait for ngspice to end (no clock: kitedge.spice.Pipe)."""
        self.proc.close()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *a):
        self.close()
