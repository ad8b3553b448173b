"""Loop control inside ngspice through d_cosim"""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_cosim_demo_responds_with_the_right_sign():
    print("building build/rtl/kdc_cosim.vvp")
    subprocess.run(["make", "-s", "rtl"], cwd=ROOT, check=True)
    print("running benches/cosim_demo.sp")
    # Stop a hung run: ngspice hangs, rather than failing, on a missing file or a port over 32 bits
    result = subprocess.run(["ngspice", "-b", "benches/cosim_demo.sp"], cwd=ROOT, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "failed" not in result.stdout
    figures = {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)", result.stdout, re.M)}
    print(figures)

    # Check the error +3.5 steps then -3.5 steps against alpha 28/16 and beta 20/1024
    # Each update moves the integrator by 20/1024 * 3.5 = 0.068 and the proportional term is
    # 28/16 * 3.5 = 6.125. The code is the sum's integer part, with the dropped fraction carried
    # to the next update. First update: 63.93 - 6.125 = 57.81 gives 57. At 200 ns, after 19
    # updates, the integrator is at 62.70 and the code 56. One early update after 21 late ones
    # gives 69, and 23 early updates give 70.
    assert figures["fine_preset"] == 64
    assert figures["fine_first"] == 57
    assert figures["fine_late"] == 56
    assert figures["e_late"] == 7
    assert figures["fine_flip"] == 69
    assert figures["fine_early"] == 70
    assert figures["e_early"] == -7

    # Check the divider release and the acquisition thermometer at code 24
    assert abs(figures["div_release"] - 17e-9) < 0.1e-9
    assert figures["acq_mid"] == 1.2
    assert figures["acq_above"] == 0
