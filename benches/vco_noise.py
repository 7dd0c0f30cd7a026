#!/usr/bin/env python3
"""Noise current that the ring's fixed-current path delivers into the summing node, with the
filter bypassed (close low) and in circuit (close high), and for an earlier flam_vco given as a
file. The path is flam_vco with the fixed mirror's drain brought out to a port held at the
summing node's level, so the stages and the tuning current add nothing."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

import flam_bench as fb

ROOT = Path(__file__).resolve().parents[1]
SPOTS_HZ = (1e4, 1e5, 1e6, 4e6)
NSUM_V = 0.35
DRAIN = re.compile(r"^(Nfix_bot\s+)nsum(\s)", re.IGNORECASE | re.MULTILINE)


def path_cell(vco_text):
    """flam_vco turned into flam_vco_path: the fixed mirror's drain on a new last port, fixout."""
    blocks = fb.subcircuits(vco_text, ["flam_vco"])
    text = "\n".join(blocks["flam_vco"])
    text, count = DRAIN.subn(r"\1fixout\2", text)
    if count != 1:
        raise fb.BenchError("flam_vco has no single Nfix_bot with its drain on nsum")
    header, rest = text.split("\n", 1)
    ports = header.split()[2:]
    return (f".subckt flam_vco_path {' '.join(ports)} fixout\n{rest.replace('.ends flam_vco', '.ends flam_vco_path')}\n",
            ports)


def noise_deck(header, bias, cell, ports, close):
    connect = {"vdd": "vdd", "vss": "0", "en": "vdd", "close": close, "vtune": "vtune",
               "iu_ring": "iu_ring", "p1": "p1", "p2": "p2", "p3": "p3"}
    nets = " ".join(connect.get(port, "0") for port in ports)
    return f"""Flam fixed-current path noise, close at {close}
.include {header}
{bias}
{cell}
Vdd vdd 0 {{vdd}}
Vtune vtune 0 0.35 ac 1
Xbias vdd 0 vdd iu_cp iu_ring vlo vmid vhi vwl vwh flam_bias
Ncp_top cp_mid iu_cp vdd vdd pmos_rvt nfin=8
Ncp_bot iu_cp iu_cp cp_mid vdd pmos_rvt nfin=8
Xpath {nets} fixout flam_vco_path
* the summing node held at its level; its current read through a unit transresistance
Vsum fixout 0 {NSUM_V}
Hsense nout 0 Vsum 1
Rsense nout 0 1
.nodeset v(p1)={{vdd/2}} v(p2)={{vdd/2}} v(p3)={{vdd/2}}
.control
op
let fixed = i(Vsum) * 1e6
echo "fixed_ua = $&fixed"
noise v(nout) Vtune dec 20 1e3 1e7
setplot noise1
wrdata spectrum.txt onoise_spectrum
echo {fb.DONE_MARK}
.endc
.end
"""


def spot_values(frequency, density, spots=SPOTS_HZ):
    """The spectrum at each spot frequency, interpolated on log scales."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise fb.BenchError("a noise spectrum needs rising frequencies and positive values")
    if min(spots) < frequency[0] or max(spots) > frequency[-1]:
        raise fb.BenchError("a spot frequency lies outside the spectrum")
    return [float(np.exp(np.interp(np.log(f), np.log(frequency), np.log(density))))
            for f in spots]


def spots(folder, name, deck):
    """Noise at SPOTS_HZ in A/sqrt(Hz), and the fixed current in uA."""
    log = fb.run_deck(folder, name, deck)
    fixed = fb.log_values(log).get("fixed_ua")
    if fixed is None:
        raise fb.BenchError(f"{folder}/{name}.log: no fixed current printed")
    frequency, (density,) = fb.read_wrdata(folder / "spectrum.txt", 1)
    (folder / "spectrum.txt").unlink()
    return spot_values(frequency, density), fixed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("header", type=Path, help="corner header (.include, .temp, .param)")
    parser.add_argument("--bias", type=Path, default=ROOT / "blocks/flam_bias.sp")
    parser.add_argument("--vco", type=Path, default=ROOT / "blocks/flam_vco.sp")
    parser.add_argument("--earlier", type=Path, help="an earlier flam_vco without the filter")
    parser.add_argument("--folder", type=Path, default=Path("build/vco_noise"))
    arguments = parser.parse_args()

    folder = arguments.folder
    folder.mkdir(parents=True, exist_ok=True)
    fb.write_spiceinit(folder)
    header = arguments.header.resolve()
    bias = arguments.bias.read_text()
    cases = []
    cell, ports = path_cell(arguments.vco.read_text())
    if "close" not in ports:
        raise fb.BenchError("flam_vco has no close port")
    cases.append(("filter bypassed (close low)", cell, ports, "0"))
    cases.append(("filter in (close high)", cell, ports, "vdd"))
    if arguments.earlier:
        cell, ports = path_cell(arguments.earlier.read_text())
        cases.append(("earlier block", cell, ports, "0"))

    print("noise current into nsum, pA/sqrt(Hz), at " +
          ", ".join(f"{f:.0e} Hz" for f in SPOTS_HZ))
    for index, (label, cell, ports, close) in enumerate(cases):
        values, fixed = spots(folder, f"path_{index}", noise_deck(header, bias, cell, ports, close))
        print(f"{label}: " + ", ".join(f"{1e12 * value:.3g}" for value in values) +
              f"; fixed current {fixed:.5f} uA")
        print(f"cpu_s = {fb.CPU_SECONDS[str(folder / f'path_{index}.sp')]:.3g}")


if __name__ == "__main__":
    try:
        main()
    except fb.BenchError as error:
        print(f"noise run failed: {error}", file=sys.stderr)
        sys.exit(1)
