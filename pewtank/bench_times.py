"""Wall time of every bench run of a sign-off run, from its run folders."""

import json
import sys
from pathlib import Path

STARTS = ("run.sp", "header.spice")
ENDS = ("run.log", "command.log")


def run_seconds(folder):
    start = next((folder / name for name in STARTS if (folder / name).exists()), None)
    end = next((folder / name for name in ENDS if (folder / name).exists()), None)
    if start is None or end is None:
        return None
    return end.stat().st_mtime - start.stat().st_mtime


def main(report_path):
    report_path = Path(report_path)
    try:
        report = json.loads(report_path.read_text())
    except (OSError, ValueError) as error:
        print(f"bench times: cannot read {report_path}: {error}")
        return 1
    spec = report.get("checks", {}).get("spec")
    if spec is None:
        print(f"bench times: {report_path} has no spec check")
        return 1
    print(f"spec check of {report['name']}: {spec['seconds']:.0f} s in all")
    benches = report_path.parent / "spec"
    for bench in sorted(p for p in benches.iterdir() if p.is_dir()):
        times = []
        for folder in sorted(bench.rglob("*")):
            if folder.is_dir():
                seconds = run_seconds(folder)
                if seconds is not None:
                    times.append((folder.relative_to(bench), seconds))
        if not times:
            print(f"  {bench.name}: no run folder with a log")
            continue
        longest = max(times, key=lambda item: item[1])
        total = sum(seconds for _, seconds in times)
        print(f"  {bench.name}: {len(times)} runs, {total / 60:.1f} min in all, longest {longest[1]:.0f} s "
              f"({longest[0]})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
