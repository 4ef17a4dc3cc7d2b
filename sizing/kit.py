"""Kit access for the sizing scripts"""
import os
import re
import subprocess
from pathlib import Path

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"
OSDI = PDK / "libs.tech" / "ngspice" / "osdi"
ROOT = Path(__file__).resolve().parent.parent

# corners of the locked limits
CORNERS = {
    "tt": dict(mos="tt", res="typ", cap="typ", temp=27, vdd=3.3, vddd=1.2),
    "ss_cold": dict(mos="ss", res="wcs", cap="wcs", temp=-40, vdd=3.0, vddd=1.08),
    "ff_hot": dict(mos="ff", res="bcs", cap="bcs", temp=105, vdd=3.6, vddd=1.32),
}


def header(corner="tt"):
    """Model libraries, temperature and supplies of a corner, by name or as a dict."""
    c = CORNERS[corner] if isinstance(corner, str) else corner
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_{c['mos']}",
        f".lib {MODELS}/cornerMOShv.lib mos_{c['mos']}",
        f".lib {MODELS}/cornerRES.lib res_{c['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{c['cap']}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']} vddd={c['vddd']}",
        "",
    ])


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {OSDI / name}" for name in
              ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    return "\n".join(lines) + "\n"


def run(deck, folder, name="run"):
    """Run one ngspice deck in its own folder and return its output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=3600)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^Error|fatal|could not find", text, re.M | re.I):
        raise RuntimeError(f"ngspice failed in {folder}/{name}.sp:\n{text[-2000:]}")
    return text


def values(text):
    """Figures printed as 'name = number'."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        found[match.group(1).lower()] = float(match.group(2))
    return found
