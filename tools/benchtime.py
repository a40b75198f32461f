#!/usr/bin/env python3
"""Run a command and print the wall and CPU time that each sign-off bench took inside it.

The command's whole CPU time is exact (the kernel's count for all waited children).
Per bench, every process below the command is sampled in /proc and booked to the
bench whose run folder (build/signoff/CONFIG/spec/BENCH/...) is its working folder,
its SIGNOFF_DIR, or that of its nearest booked ancestor. A process that starts and
ends between two samples is missed, and the last interval of each is lost, so the
bench figures are a little low.
"""

import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

RUN_FOLDER = re.compile(r"build/signoff/([^/]+)/(?:spec/)?([^/]+)")


class ProcError(RuntimeError):
    pass


def bench_of(path, root):
    """CONFIG:BENCH of a run folder of this project, or None."""
    if not path or not path.startswith(root.rstrip("/") + "/"):
        return None
    match = RUN_FOLDER.search(path)
    return f"{match.group(1)}:{match.group(2)}" if match else None


def read_process(proc, pid, root):
    """(parent pid, CPU seconds, booking key or None) of one process, or None once it is gone."""
    base = proc / str(pid)
    try:
        stat = (base / "stat").read_text()
        cwd = os.readlink(base / "cwd")
        environ = (base / "environ").read_bytes().split(b"\0")
    except (FileNotFoundError, ProcessLookupError, PermissionError):
        return None
    fields = stat[stat.rindex(")") + 2:].split()
    ticks = os.sysconf("SC_CLK_TCK")
    cpu = (int(fields[11]) + int(fields[12])) / ticks
    key = bench_of(cwd, root)
    if key is None:
        for item in environ:
            if item.startswith(b"SIGNOFF_DIR="):
                key = bench_of(item[12:].decode(errors="replace"), root)
    return int(fields[1]), cpu, key


class Monitor:
    def __init__(self, root_pid, proc="/proc", project="."):
        self.proc = pathlib.Path(proc)
        if not (self.proc / str(os.getpid()) / "stat").exists():
            raise ProcError(f"no process table at {self.proc}")
        self.root = root_pid
        self.project = os.path.realpath(project)
        self.seen = {}

    def sample(self):
        now = time.monotonic()
        table = {}
        for entry in self.proc.iterdir():
            if entry.name.isdigit():
                info = read_process(self.proc, int(entry.name), self.project)
                if info:
                    table[int(entry.name)] = info
        for pid, (parent, cpu, key) in table.items():
            chain, up = [], pid
            while up in table and up != self.root:
                chain.append(up)
                up = table[up][0]
            if up != self.root:
                continue
            if key is None:
                key = next((table[a][2] for a in chain if table[a][2]), None)
                key = key or next((self.seen[a]["key"] for a in chain if a in self.seen), None)
            record = self.seen.setdefault(pid, {"key": key, "first": now, "cpu": 0.0})
            record.update(key=record["key"] or key, last=now, cpu=cpu)

    def table(self):
        benches = {}
        for record in self.seen.values():
            key = record["key"] or "other"
            bench = benches.setdefault(key, {"cpu": 0.0, "first": record["first"], "last": record["last"]})
            bench["cpu"] += record["cpu"]
            bench["first"] = min(bench["first"], record["first"])
            bench["last"] = max(bench["last"], record["last"])
        return {key: (value["last"] - value["first"], value["cpu"]) for key, value in benches.items()}


def report(benches, wall, cpu):
    lines = [f"{'bench':34s} {'wall s':>8s} {'CPU s':>8s}"]
    for key in sorted(benches, key=lambda name: -benches[name][1]):
        span, used = benches[key]
        lines.append(f"{key:34s} {span:8.1f} {used:8.1f}")
    lines.append(f"{'whole command':34s} {wall:8.1f} {cpu:8.1f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--interval", type=float, default=0.5)
    parser.add_argument("--proc", default="/proc")
    parser.add_argument("--project", default=".", help="only run folders below this one count")
    parser.add_argument("command", nargs=argparse.REMAINDER)
    args = parser.parse_args(argv)
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command:
        parser.error("no command given")

    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    child = subprocess.Popen(command)
    try:
        monitor = Monitor(child.pid, args.proc, args.project)
    except ProcError:
        child.kill()
        child.wait()
        raise
    while child.poll() is None:
        monitor.sample()
        time.sleep(args.interval)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(report(monitor.table(), time.monotonic() - start, cpu), flush=True)
    return child.returncode


if __name__ == "__main__":
    sys.exit(main())
