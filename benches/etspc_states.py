import concurrent.futures
import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from ulsca import bench, characterise

root = characterise.ROOT
folder = root / "build/etspc/decks"
netlist = root / "build/extracted/ulsca_etspc_dff.spice"
config = characterise.read_config(root / "signoff/ulsca.toml")
spice = config.get("spice", {})
corners = {corner.name: corner for corner in characterise.corners(config)}
hold = 5e-9
edge = 20e-12


def header(corner):
    return "\n".join(characterise.header(corner, spice) + [f'.include "{netlist}"'])


def run(name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    (folder / ".spiceinit").write_text(characterise.spiceinit(spice))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?m)^\s*(Error|error:)|aborted|Timestep too small", done.stdout):
        raise SystemExit(f"{name}: ngspice failed, see {folder / name}.log")
    found = dict(re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", done.stdout))
    return found


def pwl(points, vdd):
    return " ".join(f"{time:.12g} {level * vdd:.6g}" for time, level in points)


def levels(corner):
    vdd = corner.vdd
    # D high with CLK low (S1 ratioed low), D low with CLK low (S2 ratioed high), then CLK high (QN ratioed high)
    d = [(0, 1), (hold, 1), (hold + edge, 0)]
    clk = [(0, 0), (2 * hold, 0), (2 * hold + edge, 1)]
    stop = 3 * hold
    text = f"""* ulsca_etspc_dff ratioed levels and static currents at {corner.name}
{header(corner)}
xdut d clk qn vdd vss ulsca_etspc_dff
xload qn clk qn_load vdd_load vss ulsca_etspc_dff
vvdd vdd 0 {vdd}
vvdd_load vdd_load 0 {vdd}
vvss vss 0 0
vd d 0 pwl({pwl(d, vdd)})
vclk clk 0 pwl({pwl(clk, vdd)})
.option noinit klu method=gear
.control
tran 10p {stop:.6g} 0 50p
meas tran s1_low find v(xdut.s1) at={hold - 0.1e-9:.6g}
meas tran s1_amps find i(vvdd) at={hold - 0.1e-9:.6g}
meas tran s2_high find v(xdut.s2) at={2 * hold - 0.1e-9:.6g}
meas tran s2_amps find i(vvdd) at={2 * hold - 0.1e-9:.6g}
meas tran qn_high find v(qn) at={stop - 0.1e-9:.6g}
meas tran qn_amps find i(vvdd) at={stop - 0.1e-9:.6g}
quit
.endc
.end
"""
    return text


def square_circuit(cell, frequency):
    period = 1 / frequency
    return (
        "vdut vdd_dut 0 {vdd}",
        "vload vdd_load 0 {vdd}",
        f"vclk clk 0 pulse(0 {{vdd}} {period / 4:.6g} {edge:.6g} {edge:.6g} {period / 2 - edge:.6g} {period:.6g})",
        f"xdut qn clk qn vdd_dut 0 {cell}",
        f"xload qn clk qn_load vdd_load 0 {cell}",
    )


def square_fmin(corner):
    hot = dataclasses.replace(corner, temp=125.0)
    (folder / f"header_{corner.name}.lib").write_text("\n".join(characterise.header(hot, spice)) + "\n")
    place = folder / f"square_{corner.name}"
    place.mkdir(exist_ok=True)
    (place / ".spiceinit").write_text(characterise.spiceinit(spice))
    conditions = bench.Conditions(corner.name, hot.vdd, hot.temp, place, folder / f"header_{corner.name}.lib", netlist)
    counter = iter(range(1, 100))
    record = []

    def passes(frequency):
        period = 1 / frequency
        name = f"square_{corner.name}_{next(counter)}"
        stop = (4 + 2 * 11) * period
        transient = bench.Transient(name, square_circuit("ulsca_etspc_dff", frequency), stop, min(period / 200, 0.5e-9), ("v(clk)", "v(qn)"))
        waves = bench.simulate(conditions, transient)
        verdict = bench.judge(waves.time, waves["v(clk)"], waves["v(qn)"], hot.vdd, 2, 10, hot.vdd / 2)
        record.append(f"{name} at {frequency / 1e6:.4g} MHz: {verdict}")
        return verdict.passed

    found = bench.bisect(bench.Search("square fmin", 10e3, 1e9, 10, passes_above=True, logarithmic=True), passes)
    return found, record


def main():
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    folder.mkdir(parents=True, exist_ok=True)
    jobs = []
    for name, corner in corners.items():
        jobs.append((f"levels_{name}", levels(corner)))
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        results = dict(zip([name for name, _ in jobs], pool.map(lambda job: run(*job), jobs)))
        squares = dict(zip(corners, pool.map(square_fmin, corners.values())))
    lines = ["| state | corner | level (V) | static current (uA) |", "|---|---|---|---|"]
    for name in corners:
        found = results[f"levels_{name}"]
        for state, level, amps in (("S1 low (CLK 0, D 1)", "s1_low", "s1_amps"), ("S2 high (CLK 0, D 0)", "s2_high", "s2_amps"),
                                   ("QN high (CLK 1, stored 0)", "qn_high", "qn_amps")):
            lines.append(f"| {state} | {name} | {float(found[level]):.4f} | {-float(found[amps]) * 1e6:.1f} |")
    lines += ["", "| corner | lowest square clock at 125 C, 20 ps edges |", "|---|---|"]
    for name, (found, record) in squares.items():
        lines.append(f"| {name} | {found.value / 1e6:.4g} MHz (fails at {found.low / 1e6:.4g} MHz) |")
        print("\n".join(record), file=sys.stderr)
    (root / "build/etspc/states.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
