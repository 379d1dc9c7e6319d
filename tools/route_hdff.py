#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# route_hdff.py    search the Metal1 and poly routes of hdff_x1
# ----------------------------------------------------------------------------
# Prints the ROUTES map and JUMPERS of scarpad/rows/hdff.py for its COLUMNS.
# Metal1 runs on the track grid (rows 0.84 to 4.20 um, columns on the Metal2
# pitch); poly joins rows only inside a gate column of the same net or in a
# jumper column.  Nets are routed by negotiated congestion until no grid
# point holds two nets.  Used while drawing the cell, not by the build.

import heapq
import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scarpad.rows.hdff import (COLUMNS, CONTACT_ROWS, INTERNAL, NETS, NMOS_ROW, PIN_NETS,  # noqa: E402
                               PMOS_ROW)

ROWS = PMOS_ROW + 1
SEED = 1
ITERATIONS = 150


def terminals_of(columns):
    fixed, groups = {}, {}
    for column, entry in enumerate(columns):
        if entry[0] == "G":
            groups.setdefault(entry[1], []).append(frozenset(("p", column, row) for row in CONTACT_ROWS))
        elif entry[0] == "D":
            for row, net in ((NMOS_ROW, entry[1]), (PMOS_ROW, entry[2])):
                if net and net not in INTERNAL:
                    fixed[("m", column, row)] = net
                    if net not in ("VSS", "VDD"):
                        groups.setdefault(net, []).append(frozenset([("m", column, row)]))
    # a net that only drives a gate still needs a Metal1 cell for its pin
    for net, found in groups.items():
        if len(found) == 1 and net in PIN_NETS.values():
            column = next(iter(found[0]))[1]
            found.append(frozenset(("m", column, row) for row in CONTACT_ROWS))
    return fixed, {net: found for net, found in groups.items() if len(found) > 1}


def neighbours(columns, node):
    layer, column, row = node
    if layer == "m":
        for step_column, step_row in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            c, r = column + step_column, row + step_row
            if 0 <= c < len(columns) and 0 <= r < ROWS:
                yield ("m", c, r), 1.0
        if columns[column][0] in "GE" and row in CONTACT_ROWS:
            yield ("p", column, row), 1.5
    else:
        for step in (1, -1):
            if row + step in CONTACT_ROWS:
                yield ("p", column, row + step), 1.0
        yield ("m", column, row), 1.5


def route(columns, seed=SEED, iterations=ITERATIONS):
    fixed, groups = terminals_of(columns)
    nets = sorted(groups)
    rng = random.Random(seed)
    history, routes, pressure = {}, {}, 0.5

    def allowed(node, net):
        owner = fixed.get(node)
        if owner is not None and owner != net:
            return False
        layer, column, _ = node
        if layer == "p":
            entry = columns[column]
            return entry[0] == "E" or (entry[0] == "G" and entry[1] == net)
        return True

    for _ in range(iterations):
        use = {}
        for tree in routes.values():
            for node in tree:
                use[node] = use.get(node, 0) + 1
        order = nets[:]
        rng.shuffle(order)
        failed = set()
        for net in order:
            for node in routes.get(net, ()):
                use[node] -= 1
            tree = set(groups[net][0])
            for group in groups[net][1:]:
                if tree & group:
                    continue
                distance = {node: 0.0 for node in tree}
                heap = [(0.0, node) for node in tree]
                heapq.heapify(heap)
                previous, goal = {}, None
                while heap:
                    cost, node = heapq.heappop(heap)
                    if cost > distance.get(node, float("inf")):
                        continue
                    if node in group:
                        goal = node
                        break
                    for following, weight in neighbours(columns, node):
                        if not allowed(following, net):
                            continue
                        step = weight * (1 + history.get(following, 0)) * (1 + pressure * use.get(following, 0))
                        if cost + step < distance.get(following, float("inf")):
                            distance[following] = cost + step
                            previous[following] = node
                            heapq.heappush(heap, (cost + step, following))
                if goal is None:
                    failed.add(net)
                    break
                # the whole gate poly is the net's own; of a pin's choice of
                # cells only the one reached is taken
                tree |= {node for node in group if node[0] == "p"}
                while goal in previous:
                    tree.add(goal)
                    goal = previous[goal]
            routes[net] = tree
            for node in tree:
                use[node] = use.get(node, 0) + 1

        # a jumper column carries one net
        shared = [node for node, count in use.items() if count > 1]
        jumpers = {}
        for net, tree in routes.items():
            for layer, column, row in tree:
                if layer == "p" and columns[column][0] == "E":
                    jumpers.setdefault(column, set()).add(net)
        crowded = [column for column, owners in jumpers.items() if len(owners) > 1]
        if not shared and not crowded and not failed:
            return routes, fixed
        for node in shared:
            history[node] = history.get(node, 0) + 0.5
        for column in crowded:
            for row in CONTACT_ROWS:
                history[("p", column, row)] = history.get(("p", column, row), 0) + 0.5
        pressure = min(pressure * 1.3, 1000.0)
    raise SystemExit(f"no route after {iterations} iterations with seed {seed}")


def main():
    routes, fixed = route(COLUMNS)
    marks = {net: mark for mark, net in NETS.items()}
    grid = [["." for _ in COLUMNS] for _ in range(ROWS)]
    jumpers = {}
    for net, tree in routes.items():
        for layer, column, row in tree:
            if layer == "m":
                grid[row][column] = marks[net]
            elif COLUMNS[column][0] == "E":
                _, low, high = jumpers.get(column, (net, row, row))
                jumpers[column] = (net, min(low, row), max(high, row))
    for (_, column, row), net in fixed.items():
        if net in ("VSS", "VDD"):
            grid[row][column] = "-" if net == "VSS" else "+"
    print("ROUTES = [")
    for row in reversed(range(ROWS)):
        print(f'    "{"".join(grid[row])}",')
    print("]")
    print(f"JUMPERS = {dict(sorted(jumpers.items()))}")

    # pins: the net's cell nearest the middle row, leftmost first
    pins = {}
    for pin, net in PIN_NETS.items():
        cells = sorted((abs(row - ROWS // 2), column, row) for layer, column, row in routes[net] if layer == "m")
        pins[pin] = (net, cells[0][1], cells[0][2])
    print(f"PINS = {pins}")


if __name__ == "__main__":
    main()
