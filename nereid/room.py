import sys
from concurrent.futures import ThreadPoolExecutor

from nereid import bench, phase, trim

ENDS = ((0, 0), (7, 7))


def margins(low, high):
    """Room left for a calibration at both ends of the trim range, in degrees.

    low and high are the channel's quadrature at codes (0, 0) and (7, 7). The
    code curve rises, so 90 deg must lie between them. A curve that falls or
    misses 90 deg gives a negative margin on the side that fails.
    """
    below = 90.0 - low
    above = high - 90.0
    return {"room_low_deg": below, "room_high_deg": above, "room_deg": min(below, above)}


def main():
    try:
        folder, header, _, netlist = bench.command_paths()
    except (bench.BenchError, OSError) as error:
        print(f"calibration_room: {error}", file=sys.stderr)
        return 2

    # Both ends run at the corner's own supply and temperature, side by side,
    # as the short search runs of the trim.
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            runs = {codes: pool.submit(trim.run_channel, folder / f"codes_{codes[0]}{codes[1]}",
                                       header, netlist, *codes, search=True)
                    for codes in ENDS}
            quadrature = {codes: run.result()["quadrature_deg"] for codes, run in runs.items()}
    except (trim.TrimError, phase.RecordError, bench.BenchError) as error:
        print(f"calibration_room: {error}", file=sys.stderr)
        return 1

    low, high = quadrature[ENDS[0]], quadrature[ENDS[1]]
    print(f"quad_c00_deg = {low:.4f}")
    print(f"quad_c77_deg = {high:.4f}")
    for name, value in margins(low, high).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
