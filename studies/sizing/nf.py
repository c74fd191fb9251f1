"""Reads the nf-form runs of nf.sp and writes their table."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import tables  # noqa: E402

KINDS = {"lines", "aimed", "amdc", "am"}
RUNS = ("lines", "aimed")


def form_row(path):
    by_kind = {kind: [] for kind in KINDS}
    for record in tables.read_log(path, KINDS):
        by_kind[record["kind"]].append(record)
    if len(by_kind["lines"]) != 1 or len(by_kind["aimed"]) != 1:
        raise tables.TableError(f"{path}: expected one lines and one aimed record")
    lines, aimed = by_kind["lines"][0], by_kind["aimed"][0]
    if aimed["converged"] != 1:
        raise tables.TableError(f"{path}: R_in search did not converge in {aimed['iters']:g} runs")
    bandwidth = {}
    for run in RUNS:
        dcs = [record["dc"] for record in by_kind["amdc"] if record.get("run") == run]
        if len(dcs) != 1:
            raise tables.TableError(f"{path}: {len(dcs)} AM DC records for run {run}")
        tones = [(record["f"], record["s"], record["c"]) for record in by_kind["am"] if record.get("run") == run]
        bandwidth[run], _ = tables.am_bandwidth(dcs[0], tones)
    return {
        "name": lines["name"],
        "gn_us": lines["gn"] * 1e6, "gp_us": lines["gp"] * 1e6,
        "delvto_n_mv": lines["delvto_n"] * 1e3, "delvto_p_mv": lines["delvto_p"] * 1e3,
        "rin_kohm": lines["rin"] / 1e3, "cin_pf": lines["cin"] * 1e12, "cnode_ff": lines["cnode"] * 1e15,
        "bw_khz": bandwidth["lines"] / 1e3,
        "iters": aimed["iters"], "vgs_n_aimed": aimed["vgs_n"], "vsg_p_aimed": aimed["vsg_p"],
        "rin_aimed_kohm": aimed["rin"] / 1e3, "cnode_aimed_ff": aimed["cnode"] * 1e15,
        "bw_aimed_khz": bandwidth["aimed"] / 1e3,
    }


def main(argv):
    if not argv:
        print("nf: no logs given", file=sys.stderr)
        return 1
    try:
        rows = [form_row(path) for path in argv]
    except tables.TableError as error:
        print(f"nf: {error}", file=sys.stderr)
        return 1
    tables.write_csv(rows, sys.stdout)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
