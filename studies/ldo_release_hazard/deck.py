"""Write variant K of a rendered deck (stdin) for studies/ldo_release_hazard/run.sh to stdout.
usage: deck.py threshold|en_step|settle K OPTIONS"""
import re
import sys

kind, k, options = sys.argv[1], int(sys.argv[2]), sys.argv[3]
text = sys.stdin.read()
text, count = re.subn(r"^\.option .*$", f".option seed=1 {options}", text, count=1, flags=re.M)
if count != 1:
    sys.exit("deck.py: the deck has no .option line")


def swap(old, new):
    global text
    if old not in text:
        sys.exit(f"deck.py: {old!r} is not in the deck")
    text = text.replace(old, new)


if kind in ("threshold", "en_step"):
    top = 2e-3 + k * 0.16e-3 / 24
    swap("pwl(0 0 2m {vdd} 4m 0)", f"pwl(0 0 {top:.6e} {{vdd}} 4m 0)")
    if kind == "en_step":
        # EN steps at VIN = 2.06 V and follows VIN after that; the cells must not use UG
        start = 2.06 / 3.6 * top
        swap("Rload vout 0 120k", f"Rload vout 0 120k\nVen en 0 pwl(0 0 {start:.6e} 0 {start + 100e-9:.6e} 2.06 "
                                  f"{top:.6e} 3.6 4m 0)")
        swap("Xdut vin 0 vout vout vref vin fast ldo", "Xdut vin 0 vout vout vref en fast ldo")
        swap("tran 1u 4m 0 500n", "tran 1u 2.5m 0 500n")
elif kind == "settle":
    swap(".param iload=10u t0=5u", f".param iload=10u t0={5e-6 + k * 37e-9:.6e}")
    # the bench's transients run under KLU; the default solver replaces it where the options name it
    if "sparse" in options:
        swap("\noption klu\n", "\noption sparse\n")
    # the pulsed run only
    start, end = text.index("alterparam fast_on=0"), text.index(".endc")
    text = text[:start] + "print t_settle_us\n" + text[end:]
else:
    sys.exit(f"deck.py: unknown kind {kind}")
sys.stdout.write(text)
