#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# rc.py : power bench with resistance against capacitance only
# ------------------------------------------------------------------------------

import glob
import os
import re
import sys

POUT_DB = 0.3
H2_DB   = 2.0

FIGURE = re.compile(r"^(\w+) = (\S+)$")
LEVEL  = re.compile(r"^pout_(high|low)_(\d+)mv_dbm$")


class Missing(Exception):
    pass


def cases(text):
    """Figures of each power run, by (range, carrier mV), from a power bench's log.

    The bench prints one block for every run, opened by pout_RANGE_dbm and
    named by pout_RANGE_NNNmv_dbm."""
    found, block = {}, None
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name = match.group(1)
        try:
            value = float(match.group(2))
        except ValueError:
            raise Missing(f"'{line.strip()}' is not a number") from None
        if re.match(r"^pout_(high|low)_dbm$", name):
            block = {}
        if block is None:
            continue
        block[name] = value
        level = LEVEL.match(name)
        if level:
            key = (level.group(1), int(level.group(2)))
            if key in found:
                raise Missing(f"two runs of the {key[0]} range at {key[1]} mV")
            found[key] = block
            block = None
    return found


def points(folder):
    """Cases of every corner and carrier frequency under a signoff sim --out folder,
    from the figures that the bench's post script printed."""
    found = {}
    for log in sorted(glob.glob(os.path.join(folder, "spec", "power", "*", "post.log"))):
        name = os.path.basename(os.path.dirname(log))
        if "_sample_" in name:
            continue
        with open(log) as handle:
            found[name] = cases(handle.read())
    if not found:
        raise Missing(f"no power run under {folder}")
    return found


def compare(rc, c):
    """Rows of (point, range, mV, pout C, pout RC, H2 C, H2 RC, within) and the verdict."""
    rows = []
    for point in sorted(set(rc) | set(c)):
        if point not in rc or point not in c:
            raise Missing(f"{point} has no {'resistance' if point not in rc else 'capacitance-only'} run")
        for key in sorted(set(rc[point]) | set(c[point])):
            if key not in rc[point] or key not in c[point]:
                raise Missing(f"{point} {key[0]} {key[1]} mV is missing from one run")
            word = key[0]
            try:
                pout = (c[point][key][f"pout_{word}_dbm"], rc[point][key][f"pout_{word}_dbm"])
                h2 = (c[point][key][f"h2_{word}_dbc"], rc[point][key][f"h2_{word}_dbc"])
            except KeyError as error:
                raise Missing(f"{point} {word} {key[1]} mV has no {error}") from None
            within = abs(pout[1] - pout[0]) <= POUT_DB and abs(h2[1] - h2[0]) <= H2_DB
            rows.append((point, word, key[1], *pout, *h2, within))
    if not rows:
        raise Missing("no case to compare")
    return rows, all(row[-1] for row in rows)


def render(rows, passed):
    lines = [f"{'point':28s} {'range':5s} {'mV':>4s} {'pout C':>8s} {'pout RC':>8s} {'delta':>6s} "
             f"{'H2 C':>7s} {'H2 RC':>7s} {'delta':>6s}"]
    for point, word, level, p_c, p_rc, h_c, h_rc, within in rows:
        lines.append(f"{point:28s} {word:5s} {level:4d} {p_c:8.2f} {p_rc:8.2f} {p_rc - p_c:6.2f} "
                     f"{h_c:7.1f} {h_rc:7.1f} {h_rc - h_c:6.1f}{'' if within else '  over'}")
    lines.append("")
    lines.append(f"rc: {'PASS' if passed else 'FAIL'}, output power within {POUT_DB} dB and H2 within "
                 f"{H2_DB} dB of capacitance only")
    return lines


def main():
    rc_folder, c_folder, out = sys.argv[1:4]
    try:
        rows, passed = compare(points(rc_folder), points(c_folder))
        lines = render(rows, passed)
    except (OSError, Missing) as error:
        lines, passed = [f"rc: FAIL, {error}"], False
    with open(out, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    sys.exit(0 if passed else 1)


if __name__ == "__main__":
    main()
