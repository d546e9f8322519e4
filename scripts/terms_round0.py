"""The run of scripts/terms_round0: a characterisation by the chosen code, its check between grid points on the
kit's index only (round 0), whose report then names the code that made it.

    python scripts/terms_round0.py TREE OUT CORNER SOURCE COUNT [REPORT ...] [OPTION ...]
"""

import json
import sys
from pathlib import Path


def main(argv):
    tree, out, corner, source, count, *rest = argv
    # the package of the chosen code, ahead of the tree that the current folder holds; the workers of the
    # ngspice pool take the same path
    sys.path.insert(0, tree)
    from oxsigma import between, cli

    reports, options = rest[:int(count)], rest[int(count):]
    # no round of added points: refine(checker, grid, limit, rounds=ROUNDS) takes its default at definition
    between.refine.__defaults__ = (0,)
    arguments = ["characterise", "--corner", corner, "--build", out,
                 "--cells", "inv_1", "nor2_2", "a21oi_2", "mux2i_1", "fa_1", "ebufn_8",
                 "--out", f"{out}/lib", "--reports", f"{out}/reports", "--lvf-index-out", f"{out}/lib/index.json"]
    if reports:
        arguments += ["--sigma-report", *reports]
    status = cli.main(arguments + options)
    path = Path(out) / "reports" / f"{corner}.json"
    if path.is_file():
        data = json.loads(path.read_text())
        data["run"] = (f"{source}, round 0 only, run by scripts/terms_round0 on the library run's cache; the run's "
                       f"own line: {data['run']}")
        path.write_text(json.dumps(data, indent=1) + "\n")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
