# ----------------------------------------------------------------------------
# test_behave_deck.py  the behavioural filter takes every value of its fit
# ----------------------------------------------------------------------------
"""The behavioural deck's filter, as bench/behave.tcl writes it, against the
filter's own equations.

ngspice lost the first parameter of an OSDI model card written as
"type(name=value ...)", so the behavioural filter ran with the default r1 at
ss and ff (doc/notes/osdi-model-card.md). Here every filter value is set away
from its default in lpf.va, the pump sinks its current from a held start for
10 ns, and the three capacitor voltages must follow the equations within
0.2%. The test needs tclsh, ngspice and build/osdi/lpf.osdi (make osdi); it
fails, and does not skip, without them.
"""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "osdi" / "lpf.osdi"
START = 0.55
STOP = 10e-9

# every value away from lpf.va's defaults (1.72k, 73p, 1.5p, 1.5k, 431.15f, 19.3f),
# scaled like the core so that the fit's pump current stays off the rails
FILTER = {"r1": 2.38e3, "c1": 60.5e-12, "c2": 2.05e-12, "r3": 4.3e3, "c3": 235e-15, "cin": 32.5e-15}

TCL = r"""
source [file join {root} bench behave.tcl]
source [file join {root} tests cases fit_tt.tcl]
{overrides}
puts [behave::filter_text $fit {start}]
"""


def filter_text():
    overrides = "\n".join(f"dict set fit {key} {value!r}" for key, value in FILTER.items())
    script = TCL.format(root=ROOT, overrides=overrides, start=START)
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, check=True)
    return result.stdout


def deck(text, data):
    """The filter with the pump sinking at trim code 7, words held."""
    trim = "\n".join(f"vtrim{bit} trim{bit}_a 0 {(7 >> bit) & 1}" for bit in range(5))
    return f"""* behavioural filter against its equations
vup up_a 0 1
vdn dn_a 0 0
ven bias_en_a 0 1
vf1 force1_a 0 0
vf0 force0_a 0 0
{trim}
{text}
.control
pre_osdi {OSDI}
tran 1p {STOP} 0 1p
set wr_singlescale
option numdgt=12
wrdata {data} v(pump) v(top) v(vctrl) v(icp)
quit 0
.endc
.end
"""


def fit_pump_current():
    """pd_gain times the pump current at pd_code, as the recorded tt fit gives them."""
    text = (ROOT / "tests" / "cases" / "fit_tt.tcl").read_text()
    gain = float(re.search(r"^dict set fit pd_gain (\S+)$", text, re.M).group(1))
    code = re.search(r"^dict set fit pd_code (\S+)$", text, re.M).group(1)
    table = re.search(r"^dict set fit icp \{(.*)\}$", text, re.M).group(1)
    currents = dict(re.findall(r"\{(\S+) (\S+)\}", table))
    return gain * float(currents[code])


def equations(current, times):
    r1, c1, c2, r3, c3 = (FILTER[key] for key in ("r1", "c1", "c2", "r3", "c3"))
    c3 += FILTER["cin"]

    def slope(_, v):
        pump, top, vctrl = v
        return [(-current - (pump - top) / r1 - (pump - vctrl) / r3) / c2,
                (pump - top) / (r1 * c1),
                (pump - vctrl) / (r3 * c3)]

    return solve_ivp(slope, (0.0, times[-1]), [START] * 3, t_eval=times, method="Radau",
                     rtol=1e-10, atol=1e-13).y


def test_filter_follows_its_equations(tmp_path):
    for tool in ("tclsh", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on the path"
    assert OSDI.is_file(), f"no {OSDI}; run make osdi"
    text = filter_text()
    assert "+ r1=2380" in text, f"the filter card does not carry r1:\n{text}"
    data = tmp_path / "filter.dat"
    (tmp_path / "filter.sp").write_text(deck(text, data))
    result = subprocess.run(["ngspice", "-b", "filter.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    time, pump, top, vctrl, icp = np.loadtxt(data, unpack=True)
    assert time[-1] > STOP * 0.9999, "the transient stopped short"
    current = icp[0] * 1e-6
    assert abs(current - fit_pump_current()) < 1e-9
    times = np.array([2e-9, 5e-9, 10e-9])
    want = equations(current, times)
    for index, value in enumerate(times):
        k = np.searchsorted(time, value)
        for name, got, expected in (("pump", pump[k], want[0][index]), ("top", top[k], want[1][index]),
                                    ("vctrl", vctrl[k], want[2][index])):
            moved = START - expected
            assert moved > 5e-4, f"{name} moved only {moved} V by {value} s"
            assert abs((START - got) / moved - 1) < 2e-3, \
                f"{name} at {value} s: deck {got:.6f} V, equations {expected:.6f} V"
