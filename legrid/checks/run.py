import os
import sys
import traceback

root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, root)


def option(name, default=None):
    value = globals().get(name, default)
    if value is None:
        raise SystemExit(f"checks: -rd {name}=... is required")
    return value


def main():
    table = option("rings", os.path.join(root, "tests", "cases", "guard_rings.toml"))
    if "batch" not in globals():
        return check_cell(option("gds"), option("cell"), option("out"), table)

    # one KLayout start for many cells, a line "GDS CELL REPORT" each; the status is the worst of them
    path = option("batch")
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise SystemExit(f"checks: batch file {path}: {error.strerror}")
    if not lines:
        raise SystemExit(f"checks: batch file {path} names no cell")
    for number, fields in enumerate(lines, start=1):
        if len(fields) != 3:
            raise SystemExit(f"checks: {path}:{number}: expected GDS CELL REPORT, got {' '.join(fields)!r}")
    return max(check_cell(gds, cell, out, table) for gds, cell, out in lines)


def check_cell(gds, cell, out, table):
    from legrid.checks import guard_ring, latchup, load, wide_space
    from legrid.tech import LegridError

    results, failures = [], []
    try:
        shapes = load(gds, cell)
    except LegridError as error:
        print(f"checks: {error}", file=sys.stderr)
        return 2

    # a check that can't run is reported as a failure and the others still run
    for name, run in (("guard ring", lambda: guard_ring.check(shapes, table)),
                      ("LU.b", lambda: latchup.check(shapes)),
                      ("wide-metal spacing", lambda: wide_space.check(shapes))):
        try:
            result = run()
        except LegridError as error:
            print(f"checks: {name} can't run: {error}", file=sys.stderr)
            failures.append(name)
            results.append(f"{name}: CAN'T RUN\n  {error}")
            continue
        except Exception:
            traceback.print_exc()
            failures.append(name)
            results.append(f"{name}: CAN'T RUN\n  crashed, see the traceback")
            continue
        results.append(result.text())
        if not result.passed:
            failures.append(name)

    verdict = "PASS" if not failures else "FAIL " + ", ".join(failures)
    report = f"checks of {cell} in {gds}\n" + "\n".join(results) + f"\nchecks: {verdict}\n"
    print(report, end="")
    directory = os.path.dirname(out)
    if directory:
        os.makedirs(directory, exist_ok=True)
    with open(out, "w") as handle:
        handle.write(report)
    return 1 if failures else 0


from legrid.batch import finish  # noqa: E402

finish(main, crash_status=2)
