import csv
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fellowphase import spice, tuning  # noqa: E402

BANDS = range(8)
LOW_V, HIGH_V = tuning.WINDOW_V


def characterize():
    runner = tuning.Runner("ring")
    ends = {}
    for band in BANDS:
        ends[band] = [runner.frequency(band, vctrl)[0] for vctrl in (LOW_V, HIGH_V)]
        if ends[band][1] <= ends[band][0]:
            raise spice.SimulationError(f"band {band} does not tune up over the window")

    tuning.report(runner)
    with open(runner.folder / "sweep.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "ring_ghz", "ring_mw", "bias_mw", "i_ghz", "q_ghz"])
        for band, vctrl, ghz, ring_mw, bias_mw in runner.points:
            i_ghz, q_ghz = runner.iq[(band, vctrl)]
            writer.writerow([band, f"{vctrl:.4f}", f"{ghz:.4f}", f"{ring_mw:.3f}", f"{bias_mw:.3f}",
                             f"{i_ghz:.4f}", f"{q_ghz:.4f}"])
    return runner, ends


def main():
    runner, ends = characterize()
    errors = tuning.divider_errors(runner)
    for message in errors:
        print(f"divider error: {message}", file=sys.stderr)

    # the overlap is a ratio, so the ring gives the same figure as i and q
    overlaps = [(ends[b][1] - ends[b + 1][0]) / ends[b + 1][0] * 100 for b in list(BANDS)[:-1]]
    print(f"overlap_pct = {min(overlaps):.2f}")
    print(f"ring_max_ghz = {max(ghz for _, _, ghz, _, _ in runner.points):.4f}")
    print(f"iq_divide_errors = {len(errors)}")

    # the range rows are taken at i and q, and only where both run at half the ring
    missing = []
    for name, band, vctrl in (("iq_min_ghz", 0, LOW_V), ("iq_max_ghz", 7, HIGH_V)):
        i_ghz, q_ghz = runner.iq[(band, vctrl)]
        if any(message.startswith(f"band {band} vctrl {vctrl:.4f} V") for message in errors):
            missing.append(name)
        else:
            print(f"{name} = {(i_ghz + q_ghz) / 2:.4f}")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = spice.cpu_seconds()
    print(f"cpu_s = {cpu:.1f}")
    print(f"{runner.count} runs, {runner.simulated_ns:.1f} ns simulated, "
          f"{children.ru_utime / runner.simulated_ns:.2f} s per ns", file=sys.stderr)
    # a divider fault elsewhere in the sweep is held by its own row, but a range row it hides cannot pass
    if missing:
        raise spice.SimulationError(f"i or q not at half the ring at {len(errors)} points; "
                                    f"not measured: {', '.join(missing)}")


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
