"""Magic device generator."""

import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

KINDS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


class MagicError(Exception):
    """Magic failed to draw a device."""


@dataclass(frozen=True, order=True)
class Device:
    """One transistor as Magic's generator draws it, without Metal2."""

    kind: str
    w_um: float
    l_um: float
    nf: int = 1

    @property
    def name(self):
        def text(value):
            return f"{value:g}".replace(".", "p")
        return f"{self.kind}_w{text(self.w_um)}_l{text(self.l_um)}_nf{self.nf}"

    def parameters(self):
        # No gate contact heads: the cell joins its gates with its own poly bar.
        if self.kind not in KINDS:
            raise MagicError(f"unknown device kind '{self.kind}'")
        # Magic rounds a finger width to 10 nm, which would break LVS silently.
        if abs(self.w_um * 100 - round(self.w_um * 100)) > 1e-6:
            raise MagicError(f"{self.name}: finger width {self.w_um} um is not a multiple of 10 nm")
        return (f"w {self.w_um:g} l {self.l_um:g} nf {self.nf} m 1 "
                "viasrc 0 viadrn 0 viagate 0 topc 0 botc 0")


def rcfile():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MagicError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not path.is_file():
        raise MagicError(f"no Magic start-up file at {path}")
    return path


def script(devices):
    """Tcl that draws each device and writes it as GDS, stopping at the first error."""
    # Magic names a generated cell by a short hash of its parameters, and a second
    # device whose hash collides is drawn into the first one's cell. Each cell takes
    # its device's own name once written, so that no later device meets it.
    lines = ["proc ipvane_device {generator name parameters} {",
             "    set cell [magic::gencell_makecell sg13g2::$generator {*}$parameters]",
             "    load $cell",
             "    gds write $name.gds",
             "    cellname rename $cell ipvane_$name",
             "}"]
    for device in devices:
        lines.append(f"if {{[catch {{ipvane_device {KINDS[device.kind]} {device.name} "
                     f"{{{device.parameters()}}}}} message]}} {{")
        lines.append(f'    puts stderr "ipvane: {device.name}: $message"')
        lines.append("    exit 1")
        lines.append("}")
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def generate(devices, run_dir):
    """Draw every distinct device once in one Magic run; returns {device: GDS path}."""
    devices = sorted(set(devices))
    for device in devices:
        device.parameters()
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.gds"):
        old.unlink()
    (run_dir / "devices.tcl").write_text(script(devices))

    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile()), "devices.tcl"]
    with open(run_dir / "magic.log", "w") as log:
        result = subprocess.run(command, cwd=run_dir, stdin=subprocess.DEVNULL,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MagicError(f"Magic exited {result.returncode}; see {run_dir / 'magic.log'}")

    paths = {}
    for device in devices:
        path = run_dir / f"{device.name}.gds"
        if not path.is_file() or path.stat().st_size == 0:
            raise MagicError(f"Magic wrote no GDS for {device.name}; see {run_dir / 'magic.log'}")
        paths[device] = path
    return paths
