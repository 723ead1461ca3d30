import sys

from nereid import mixer, phase

RECORD = "core_match"


def figures(folder):
    run = mixer.level_figures(folder / RECORD)
    return {
        "gain_i_db": run["gain_i"],
        "gain_q_db": run["gain_q"],
        "gain_diff_db": abs(run["gain_i"] - run["gain_q"]),
        "lo_pin_v": run["lo"],
    }


def main():
    return phase.post("core_match post", figures)


if __name__ == "__main__":
    sys.exit(main())
