"""bench/sensor.inc: its leakage's shot noise is 2*q*il in .noise at every temperature, and its DC is il."""
import math
from pathlib import Path

import pytest

from ngspice_run import run

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/sensor_noise.cir"
Q = 1.602176634e-19


def deck(il, temp, sensor=ROOT / "bench/sensor.inc"):
    circuit = CASE.read_text().replace("SENSOR_INC", str(sensor))
    return f"""sensor noise
.temp {temp}
{circuit}
.control
option sparse
alterparam il = {il}
reset
op
let idc = (1 - v(in))/1e6
echo "idc = $&idc"
noise v(in) vbias dec 10 1k 10k
setplot noise1
let z2 = 1/((1/1e6)^2 + (2*pi*1e3*5e-12)^2)
let si = onoise_spectrum[0]^2/z2
echo "si = $&si"
.endc
.end
"""


@pytest.mark.parametrize("il", [1e-9, 10e-9])
@pytest.mark.parametrize("temp", [-20, 27, 85])
def test_shot_noise_and_dc(il, temp):
    figures, _ = run(deck(il, temp))
    assert figures["si"] == pytest.approx(2 * Q * il, rel=0.02)
    assert figures["idc"] == pytest.approx(il, rel=0.01)


def test_missing_temperature_term_would_be_caught(tmp_path):
    # The same sensor with its resistor's temperature term removed reads 19% high at 85 C:
    # the check above is tight enough to see it.
    broken = tmp_path / "sensor_no_tc.inc"
    broken.write_text((ROOT / "bench/sensor.inc").read_text().replace("tc1={1/300.15}", "tc1=0"))
    figures, _ = run(deck(10e-9, 85, broken))
    assert abs(figures["si"] / (2 * Q * 10e-9) - 1) > 0.1


def test_missing_sensor_file_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run(deck(10e-9, 27, tmp_path / "nothing.inc"))
