import math
import sys

from nereid import phase

START, STOP = 1e-9, 5e-9


def figures(folder):
    time, (if_i, if_q, lo_i, lo_q, _) = phase.read_columns(folder / "ampm.txt", 5)
    quadrature, _, _ = phase.quadrature(time, if_i, if_q, 500e6, START, STOP)
    level_i, angle_i = phase.tone(time, lo_i, 30e9, START, STOP)
    level_q, angle_q = phase.tone(time, lo_q, 30e9, START, STOP)
    lo_quadrature = phase.wrap(angle_q - angle_i)
    return {
        "lo_i_v": level_i,
        "lo_q_v": level_q,
        "split_pins_db": 20 * math.log10(level_q / level_i),
        "if_quadrature_deg": quadrature,
        "lo_quadrature_deg": lo_quadrature,
        "core_offset_deg": phase.wrap(quadrature - lo_quadrature),
    }


if __name__ == "__main__":
    sys.exit(phase.post("ampm", figures))
