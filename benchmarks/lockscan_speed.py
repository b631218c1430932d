"""Speed-up of darlock lockscan's process pool: the same 12-point scan at tt (16 calibration runs
and 12 lock runs) with one job and with N, in one session. Run from the project root:
    .venv/bin/python benchmarks/lockscan_speed.py [N]
"""
import os
import sys
import tempfile
import time
from pathlib import Path

from darlock import scan
from darlock import spice as ngspice
from darlock.size import benches


def timed(sized, corner, fins, jobs, folder):
    def runner(job, work):
        return ngspice.parallel(job, work, jobs)

    start = time.perf_counter()
    done = scan.scan(sized, [corner], fins, 0.2, folder, runner)
    return time.perf_counter() - start, done


def main():
    jobs = int(sys.argv[1]) if len(sys.argv) > 1 else os.cpu_count()
    sized = scan.load("designs/ilfd2.yaml")
    corner = benches.corners(["tt"])[0]
    fins = scan.frequencies("23.45e9:24.55e9:0.1e9")
    with tempfile.TemporaryDirectory() as scratch:
        one, done_one = timed(sized, corner, fins, 1, Path(scratch) / "one")
        many, done_many = timed(sized, corner, fins, jobs, Path(scratch) / "many")
    same = [r.sideband_dbc for r in done_one[0].results] == [r.sideband_dbc for r in done_many[0].results]
    print(f"{len(fins)} points at tt, {os.cpu_count()} cores")
    print(f"--jobs 1   {one:7.1f} s")
    print(f"--jobs {jobs:<3} {many:7.1f} s")
    print(f"speed-up {one / many:.2f}, {one / many / jobs:.2f} N; results equal: {same}")


if __name__ == "__main__":
    main()
