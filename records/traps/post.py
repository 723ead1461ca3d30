import glob
import math
import sys

from nereid import phase

START, STOP = 1e-9, 5e-9


def run_folder(folder):
    found = glob.glob(f"{folder}/spec/*/*/lo_path_if.txt")
    if len(found) != 1:
        raise SystemExit(f"{folder}: {len(found)} runs")
    return found[0].rsplit("/", 1)[0]


def figures(folder):
    run = run_folder(folder)
    time, (if_i, if_q) = phase.read_columns(f"{run}/lo_path_if.txt", 2)
    _, phase_i = phase.tone(time, if_i, 500e6, START, STOP)
    _, phase_q = phase.tone(time, if_q, 500e6, START, STOP)
    time, (plus_i, minus_i, plus_q, minus_q) = phase.read_columns(f"{run}/lo_path_pins.txt", 4)
    level_i, lo_i = phase.tone(time, plus_i - minus_i, 30e9, START, STOP)
    level_q, lo_q = phase.tone(time, plus_q - minus_q, 30e9, START, STOP)
    lo_quadrature = phase.wrap(lo_q - lo_i)
    result = {
        "lo_quadrature_deg": lo_quadrature,
        "core_offset_deg": phase.wrap(phase.wrap(phase_i - phase_q) - lo_quadrature),
        "lo_i_v": level_i,
        "lo_q_v": level_q,
    }
    for harmonic in (3, 5):
        result[f"h{harmonic}_i_mv"] = 1e3 * phase.tone(time, plus_i - minus_i, 30e9 * harmonic, START, STOP)[0]
        result[f"h{harmonic}_q_mv"] = 1e3 * phase.tone(time, plus_q - minus_q, 30e9 * harmonic, START, STOP)[0]
    result["cm_q_mv"] = 1e3 * phase.tone(time, (plus_q + minus_q) / 2, 60e9, START, STOP)[0]
    time, (plus, minus) = phase.read_columns(f"{run}/lo_path_buffer.txt", 2)
    result["cm_buffer_mv"] = 1e3 * phase.tone(time, (plus + minus) / 2, 60e9, START, STOP)[0]
    return result


if __name__ == "__main__":
    names = None
    for folder in sys.argv[1:]:
        result = figures(folder)
        if names is None:
            names = list(result)
            print("| Run | " + " | ".join(names) + " |")
            print("|---" * (len(names) + 1) + "|")
        print(f"| {folder.split('/', 2)[-1]} | " + " | ".join(f"{result[name]:.3f}" for name in names) + " |")
