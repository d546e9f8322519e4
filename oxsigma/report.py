"""Short per-corner report of what a characterisation run measured."""

import json

import numpy as np

KINDS = ("std", "early", "late")


def summary(corner, cells, omitted, run_note):
    arcs = []
    widths = {(quantity, kind): [] for quantity in ("delay", "transition") for kind in KINDS}
    for cell, statistics in cells:
        for arc in cell.arcs:
            for edge in ("rise", "fall"):
                for quantity in ("delay", "transition"):
                    points = [p for p in statistics[arc.key][(edge, quantity)].values() if p is not None]
                    if not points:
                        continue
                    for p in points:
                        for kind in KINDS:
                            widths[(quantity, kind)].append(p.half_width[kind])
                    split = [abs(p.fitted.late - p.fitted.early) / p.fitted.early for p in points]
                    row = {
                        "cell": cell.name, "arc": arc.key, "edge": edge, "quantity": quantity,
                        "points": len(points),
                        "failed_points": int(np.sum(arc.failed[edge] > 0)),
                        "failed_samples": int(np.sum(arc.failed[edge])),
                        "nominal_min_ns": min(p.nominal for p in points),
                        "nominal_max_ns": max(p.nominal for p in points),
                        "std_min_ns": min(p.fitted.std for p in points),
                        "std_max_ns": max(p.fitted.std for p in points),
                        "early_late_split_max": max(split),
                        "poor_fit_points": sum(p.poor_fit for p in points),
                        "sample_fit_std_worst": max(abs(p.sample_std / p.fitted.std - 1) for p in points),
                        "half_width_p95": {k: float(np.percentile([p.half_width[k] for p in points], 95))
                                           for k in KINDS},
                    }
                    if quantity == "delay":
                        ratios = [p.sigma_over_mean for p in points if p.fitted.mean > 0]
                        row["sigma_over_mean_min"] = min(ratios) if ratios else None
                        row["sigma_over_mean_max"] = max(ratios) if ratios else None
                        row["negative_nominal_points"] = sum(p.nominal <= 0 for p in points)
                        row["negative_sample_points"] = int(np.sum(np.any(arc.delay[edge] <= 0, axis=2)))
                    arcs.append(row)
    capacitance = {f"{cell.name}.{pin}": value for cell, _ in cells for pin, value in cell.capacitance.items()}
    refinement = {f"{cell.name} {arc.key}": arc.refinement for cell, _ in cells for arc in cell.arcs}
    return {
        "corner": corner.name,
        "run": run_note,
        "arcs": arcs,
        "omitted": omitted,
        "capacitance_pf": capacitance,
        "refinement": refinement,
        "half_width_p95": {f"{q}_{k}": float(np.percentile(v, 95)) for (q, k), v in widths.items() if v},
        "half_width_over_10pct": {f"{q}_{k}": int(np.sum(np.asarray(v) > 0.10)) for (q, k), v in widths.items()
                                  if v},
    }


def markdown(data):
    lines = [f"# Characterisation of {data['corner']}", "", data["run"], ""]
    lines += ["| cell | arc | edge | quantity | nominal (ns) | std (ns) | sigma/mean | early/late split | "
              "poor fits | failed points |", "|---|---|---|---|---|---|---|---|---|---|"]
    for row in data["arcs"]:
        ratio = ""
        if row.get("sigma_over_mean_min") is not None:
            ratio = f"{row['sigma_over_mean_min']:.3f} to {row['sigma_over_mean_max']:.3f}"
        lines.append(f"| {row['cell']} | {row['arc']} | {row['edge']} | {row['quantity']} | "
                     f"{row['nominal_min_ns']:.4f} to {row['nominal_max_ns']:.4f} | "
                     f"{row['std_min_ns']:.5f} to {row['std_max_ns']:.5f} | {ratio} | "
                     f"{100 * row['early_late_split_max']:.1f}% | {row['poor_fit_points']} | "
                     f"{row['failed_points']} |")
    lines += ["", "The 95th percentile of the bootstrap 95% half-width (1000 resamples) of each 200-sample "
              "sigma estimator, relative to the estimate, over every grid point of the corner:", "",
              "| quantity | estimator | 95th percentile | points above 10% |", "|---|---|---|---|"]
    for name, value in data["half_width_p95"].items():
        quantity, kind = name.split("_")
        lines.append(f"| {quantity} | {kind} | {100 * value:.1f}% | {data['half_width_over_10pct'][name]} |")
    lines += ["", "Index of the nominal tables of each arc. It starts from the kit's grid, and an interval is split "
              "where a nominal run at its middle misses the table's bilinear value by 80% of the arc bound "
              "(5% or 2 ps). The worst miss is that of the last round's probes, as a share of the bound. The LVF "
              "tables keep the kit's grid of the Monte Carlo runs.", "",
              "| arc | rounds | slews x loads | worst miss between points |", "|---|---|---|---|"]
    for name, record in data["refinement"].items():
        last = record[-1]
        lines.append(f"| {name} | {len(record)} | {last['slews']} x {last['loads']} | "
                     f"{100 * last['worst_share_of_bound']:.0f}% |")
    lines += ["", "Input pin capacitance by charge over swing (pF):", "", "| pin | rise | fall |", "|---|---|---|"]
    for pin, value in data["capacitance_pf"].items():
        lines.append(f"| {pin} | {value['rise']:.6f} | {value['fall']:.6f} |")
    if data["omitted"]:
        lines += ["", "Left out of the Liberty file:", ""]
        lines += [f"- {name}: {reason}" for name, reason in data["omitted"].items()]
    return "\n".join(lines) + "\n"


def write(folder, data):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{data['corner']}.json").write_text(json.dumps(data, indent=1, default=float) + "\n")
    (folder / f"{data['corner']}.md").write_text(markdown(data))
