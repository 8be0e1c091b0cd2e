"""Print the tuning table of a tune run folder: python3 -m raksrc.table RUN_DIR."""

import sys

from raksrc import benches


def main(argv: list[str]) -> int:
    rows = benches.tune_rows_for_cli(argv, "python3 -m raksrc.table RUN_DIR", 1)
    print(f"Tuning table, run folder {argv[1]}")
    print("| vctl (V) | f (GHz) | step (%) | swing (mVpp) | power (mW) | duty (%) | HD3 (dBc) |")
    print("|---|---|---|---|---|---|---|")
    prev = None
    for r in rows:
        step = "" if prev is None else f"{100 * (r['f_ghz'] / prev - 1):+.1f}"
        print(f"| {r['vctl']:.1f} | {r['f_ghz']:.4f} | {step} | {r['swing_mvpp']:.0f} | "
              f"{r['p_mw']:.2f} | {r['duty_pct']:.1f} | {r['hd3_dbc']:.1f} |")
        prev = r["f_ghz"]
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
