#!/usr/bin/env python3
# One conversion at typical

import argparse
import os
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kaoringstamp import calibration, decode, liberty, runner, stimulus, waves  # noqa: E402

BLOCKS = ["start_rx", "ref_buf", "ring_buf", "div_drv"]
RING = stimulus.ROOT / "build/extracted/sro_ring_merged.spice"


def main():
    parser = argparse.ArgumentParser(description="Simulate one conversion at typical and print the decoded Start time")
    parser.add_argument("--phase", type=float, default=0.37, help="Start phase in reference periods, 0 to 1")
    parser.add_argument("--out", type=Path, default=Path("build/conversion"), help="run folder")
    args = parser.parse_args()
    if not 0 <= args.phase < 1:
        sys.exit("conversion: --phase lies in [0, 1)")

    # Models and blocks at typical
    vdd = 1.8
    folder = args.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    header.write_text(f".lib {kit} tt\n.temp 27\n.param vdd={vdd}\n")
    # the drawn ring as extracted, the other blocks from their schematics
    if not RING.is_file():
        sys.exit(f"conversion: {RING} is missing; run make")
    netlist = folder / "blocks.spice"
    netlist.write_text("\n".join([RING.read_text()] + [(stimulus.ROOT / "spice" / f"{block}.spice").read_text() for block in BLOCKS]))
    init = Path(tempfile.mkdtemp(prefix="kaoringstamp_")) / ".spiceinit"
    init.write_text("set ngbehavior=hsa\nset num_threads=1\n")
    os.environ["SPICE_USERINIT_DIR"] = str(init.parent)

    # Two held-ring runs and one conversion
    delay, _ = liberty.digital_delays(os.environ.get("PDK_ROOT", "/opt/pdk"), "tt", vdd, 27)
    common = dict(view="digital", header=header, netlist=netlist, vdd=vdd, delays=(delay,))
    rise, grid = stimulus.start_at(args.phase)
    t_end = rise + 450e-9
    decks = calibration.decks(common, vdd)
    sys.path.insert(0, str(stimulus.ROOT / "benches"))
    from sweep import conversion_control, saves
    decks["conversion"] = stimulus.deck("kaoringstamp conversion", pulses=[(rise, rise + 5e-9)], grid=grid, t_end=t_end,
                                        extra_saves=saves(False), control=conversion_control(vdd, rise, t_end), **common)
    print(f"conversion: three runs in {folder}, a few minutes", flush=True)
    stimulus.prepare(folder, decks)
    runner.run_decks(decks, folder, expected=["waves.txt"])
    beta1, beta2 = calibration.betas(folder, vdd)

    # Decode
    data = waves.read(folder / "conversion" / "waves.txt")
    t = data["time"]
    start = waves.crossings(t, data["v(start)"], vdd / 2, "rise")[0]
    records, edges = stimulus.conversions(data, vdd, after=start)
    record = records[0]
    reference = decode.reference_zero(edges, record.done_edge, record.ref_counts)
    decoded = decode.start_time(record.ring_counts, record.ref_counts, beta1, beta2) * stimulus.T_REF
    print(f"ring counts {list(record.ring_counts)}, reference counts {list(record.ref_counts)}")
    print(f"decoded Start time before R_0: {decoded * 1e9:.4f} ns; applied at the pins: {(reference - start) * 1e9:.4f} ns")
    print("The difference is the interpolator's offset, which the Nutt subtraction of the start and stop channels removes.")


if __name__ == "__main__":
    main()
