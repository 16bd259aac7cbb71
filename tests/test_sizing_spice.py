import math
import re
import subprocess

import numpy as np
import pytest

from sizing import ladder, loop

# A linear half circuit of the offset loop: the Miller amplifier, A2 with its pole and the two RC sections.
MILLER = dict(gm1=180e-6, gm6=250e-6, r_inner=2e5, r_out=6e4, c_inner=0.15e-12, c_load=1.2e-12)
CC = 180e-6 / (2 * math.pi * 16e6)
RZ = (1 + 1.2e-12 / CC) / 250e-6
A2, A2_POLE, GM_RATIO = 1.2, 2e3, 0.1
R1, C1, R2, C2 = 5e8, 40e-12, 2.2e7, 8e-12
A2_R = 1e6

DECK = """* offset loop of the sizing, linear half circuit
.param gm1={gm1} gm2={gm2} gm6={gm6}
vin in 0 dc 0 ac 1
g1 first 0 in 0 {{gm1}}
rinner first 0 {r_inner} noisy=0
cinner first 0 {c_inner}
rz first mid {rz} noisy=0
cc mid out {cc}
g6 out 0 first 0 {{gm6}}
rout out 0 {r_out} noisy=0
cload out 0 {c_load}
* A2 with its pole
ea2 a2x 0 out 0 {a2}
ra2 a2x a2 {a2_r} noisy=0
ca2 a2 0 {a2_c}
* filter
r1 a2 node1 {r1} noisy=0
c1 node1 0 {c1}
r2 node1 gate {r2}
c2 gate 0 {c2}
* gm2 into the first-stage node, against the input's sense
g2 0 first {control} 0 {{gm2}}
{probe}
.options temp={temp} gmin=1e-15
.control
set num_threads=1
ac dec 200 1m 1g
let mag = abs(v(out))
wrdata {data} mag
noise v(out) vin dec 10 10k 10k 1
print inoise_spectrum
.endc
.end
"""


def run_deck(tmp_path, temp=125, broken=False):
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    data = tmp_path / "ac.txt"
    deck = DECK.format(**MILLER, gm2=GM_RATIO * MILLER["gm1"], cc=CC, rz=RZ, a2=A2, a2_r=A2_R,
                       a2_c=1 / (2 * math.pi * A2_R * A2_POLE), r1=R1, c1=C1, r2=R2, c2=C2, temp=temp, data=data,
                       control="probe" if broken else "gate", probe="vprobe probe 0 dc 0 ac 1" if broken else "")
    if broken:
        deck = deck.replace("vin in 0 dc 0 ac 1", "vin in 0 dc 0 ac 0").replace("let mag = abs(v(out))",
                                                                               "let mag = -v(gate)")
        deck = deck.replace("wrdata {} mag".format(data), "wrdata {} real(mag) imag(mag)".format(data))
    (tmp_path / "loop.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert not re.search(r"(?mi)^error", done.stdout + done.stderr), done.stdout[-2000:]
    table = np.loadtxt(data)
    noise = re.findall(r"(?m)^inoise_spectrum = (\S+)$", done.stdout)
    assert noise, done.stdout[-2000:]
    if broken:
        return table[:, 0], table[:, 1] + 1j * table[:, 3], float(noise[-1])
    return table[:, 0], table[:, 1], float(noise[-1])


def model_loop(frequencies):
    amp = loop.Miller(MILLER["gm1"], MILLER["gm6"], MILLER["r_inner"], MILLER["r_out"], CC, RZ,
                      MILLER["c_inner"], MILLER["c_load"])
    flt = ladder.Filter(0.4, 0.0343, [R1], [R2], C1, C2, [0.0, 0.0])
    return loop.amplifier(amp, frequencies) * GM_RATIO * A2 / (1 + 1j * frequencies / A2_POLE) * \
        ladder.transfer(flt, frequencies)


def model_closed(frequencies):
    amp = loop.Miller(MILLER["gm1"], MILLER["gm6"], MILLER["r_inner"], MILLER["r_out"], CC, RZ,
                      MILLER["c_inner"], MILLER["c_load"])
    flt = ladder.Filter(0.4, 0.0343, [R1], [R2], C1, C2, [0.0, 0.0])
    open_loop = loop.amplifier(amp, frequencies)
    through = open_loop * GM_RATIO * A2 / (1 + 1j * frequencies / A2_POLE) * ladder.transfer(flt, frequencies)
    return open_loop / (1 + through)


def test_ladder_corners_against_ngspice(tmp_path):
    frequencies, magnitude, _ = run_deck(tmp_path)
    spice_low, spice_high, spice_peak = loop.corners(frequencies, magnitude)
    grid = loop.grid(1e-3, 1e9, 200)
    low, high, peak = loop.corners(grid, model_closed(grid))
    assert low == pytest.approx(spice_low, rel=0.05)
    assert high == pytest.approx(spice_high, rel=0.05)
    assert peak == pytest.approx(spice_peak, rel=0.01)


def test_r2_noise_against_ngspice(tmp_path):
    _, _, inoise = run_deck(tmp_path, temp=125)
    # one filter of the half circuit carries half of the power of the term for both filters
    predicted = ladder.r2_noise(125, R2, C2, 1e4, GM_RATIO) / math.sqrt(2)
    assert predicted == pytest.approx(inoise, rel=0.10)


def test_offset_loop_margin_against_ngspice(tmp_path):
    frequencies, through, _ = run_deck(tmp_path, broken=True)
    spice_margin, spice_crossover = loop.margin(frequencies, through)
    grid = loop.grid(1e-3, 1e9, 200)
    margin, crossover = loop.margin(grid, model_loop(grid))
    assert spice_margin is not None and 30 < spice_margin < 90
    assert margin == pytest.approx(spice_margin, abs=1.0)
    assert crossover == pytest.approx(spice_crossover, rel=0.02)
