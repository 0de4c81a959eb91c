"""Placement maps of the DAC's matched arrays, by simulated annealing."""
import math
import random
import sys
from collections import defaultdict

# rows, columns, dummy slots, units of each device, fixed slots: A PRE_SRC, B PRE_SNK,
# C trim, D IREF
ARRAYS = {
    "A": (11, 7, {(0, 0), (0, 6), (10, 0), (10, 6), (0, 3), (10, 3), (5, 0), (5, 6)},
          {"D": 5, "U": 8, "0": 8, "1": 16, "2": 32}, {(5, 3): "D"}),
    "B": (5, 15, {(0, 0), (0, 14), (4, 0), (4, 14)},
          {"Y": 2, "F": 5, "U": 8, "0": 8, "1": 16, "2": 32}, {(2, 7): "F"}),
    "C": (45, 5, {(0, 0), (0, 4), (44, 0), (44, 4), (22, 0), (22, 4), (0, 2), (44, 2)},
          {"B": 34, "S": 34, "R": 34, "Y": 84, "a": 1, "b": 2, "c": 4, "d": 8, "e": 16},
          {(22, 2): "a"}),
    "D": (4, 4, set(), {"I": 10, "B": 2, "F": 2, "K": 2}, {}),
}


def anneal(rows, columns, counts, dummies, seed=1, iterations=300000, w_centre=400.0,
           w_spread=2.0, w_adjacent=1.0, fixed=None):
    """{(row, column): device} with counts[device] units each; dummies stay empty."""
    rnd = random.Random(seed)
    slots = [(r, c) for r in range(rows) for c in range(columns) if (r, c) not in dummies]
    cy, cx = (rows - 1) / 2, (columns - 1) / 2
    fixed = fixed or {}
    free = [s for s in slots if s not in fixed]
    units = []
    for device, n in counts.items():
        units += [device] * (n - sum(1 for v in fixed.values() if v == device))
    assert len(units) == len(free), (len(units), len(free))
    rnd.shuffle(units)
    grid = dict(fixed)
    grid.update(zip(free, units))
    total = len(slots)
    row_slots = defaultdict(int)
    column_slots = defaultdict(int)
    for r, c in slots:
        row_slots[r] += 1
        column_slots[c] += 1
    sum_y = defaultdict(float)
    sum_x = defaultdict(float)
    in_row = defaultdict(int)
    in_column = defaultdict(int)
    for (r, c), d in grid.items():
        sum_y[d] += r - cy
        sum_x[d] += c - cx
        in_row[d, r] += 1
        in_column[d, c] += 1

    def centre_cost(d):
        return w_centre * (sum_y[d] ** 2 + sum_x[d] ** 2) / counts[d]

    def spread_cost(d, r, c):
        n = counts[d]
        return w_spread * ((in_row[d, r] - n * row_slots[r] / total) ** 2
                           + (in_column[d, c] - n * column_slots[c] / total) ** 2)

    def adjacent_cost(s):
        r, c = s
        cost = 0.0
        for neighbour, weight in (((r + 1, c), 0.5), ((r - 1, c), 0.5), ((r, c + 1), 1.0),
                                  ((r, c - 1), 1.0)):
            if grid.get(neighbour) == grid[s]:
                cost += weight
        return w_adjacent * cost

    def local(a, b):
        da, db = grid[a], grid[b]
        return (centre_cost(da) + centre_cost(db) + spread_cost(da, *a) + spread_cost(da, *b)
                + spread_cost(db, *a) + spread_cost(db, *b) + adjacent_cost(a)
                + adjacent_cost(b))

    def move(s, d_from, d_to):
        r, c = s
        sum_y[d_from] -= r - cy
        sum_x[d_from] -= c - cx
        in_row[d_from, r] -= 1
        in_column[d_from, c] -= 1
        sum_y[d_to] += r - cy
        sum_x[d_to] += c - cx
        in_row[d_to, r] += 1
        in_column[d_to, c] += 1
        grid[s] = d_to

    def swap(a, b):
        da, db = grid[a], grid[b]
        move(a, da, db)
        move(b, db, da)

    start_temperature = 3.0
    for i in range(iterations):
        temperature = max(0.005, start_temperature * (1 - i / iterations))
        a, b = rnd.sample(free, 2)
        if grid[a] == grid[b]:
            continue
        before = local(a, b)
        swap(a, b)
        after = local(a, b)
        if not (after <= before or rnd.random() < math.exp((before - after) / temperature)):
            swap(a, b)
    return grid


def report(rows, columns, grid, counts, dummies, name):
    cy, cx = (rows - 1) / 2, (columns - 1) / 2
    print(f"# {name}: {rows} x {columns}")
    for d in counts:
        places = [s for s in grid if grid[s] == d]
        dy = sum(p[0] - cy for p in places) / len(places)
        dx = sum(p[1] - cx for p in places) / len(places)
        used_rows = sorted(set(p[0] for p in places))
        used_columns = sorted(set(p[1] for p in places))
        print(f"#  {d}: n={len(places)} centroid dy={dy:+.3f} dx={dx:+.3f} "
              f"rows={len(used_rows)} cols={len(used_columns)}")
    same = sum(1 for (r, c) in grid for neighbour in ((r, c + 1), (r + 1, c))
               if grid.get(neighbour) == grid[(r, c)])
    print(f"#  same-device neighbours: {same}")
    for r in range(rows):
        print("    {" + " ".join("-" if (r, c) in dummies else grid[(r, c)]
                                 for c in range(columns)) + "}")


if __name__ == "__main__":
    which = sys.argv[1]
    seed = int(sys.argv[2]) if len(sys.argv) > 2 else 1
    iterations = int(sys.argv[3]) if len(sys.argv) > 3 else 300000
    rows, columns, dummies, counts, fixed = ARRAYS[which]
    grid = anneal(rows, columns, counts, dummies, seed=seed, fixed=fixed, iterations=iterations)
    report(rows, columns, grid, counts, dummies, which)
