import argparse
import re
import sys

import numpy as np

from hunter_quad.merge import logical_lines, number

TERMINALS = {"d": 0, "g": 1, "s": 2, "b": 3}


def parse(text):
    """Resistors and devices of one flat extracted subcircuit, with its ports."""
    ports, resistors, devices = None, [], []
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            ports = words[2:]
        elif head.startswith("r"):
            if len(words) < 4:
                raise ValueError(f"resistor without a value: {line}")
            resistors.append((words[1], words[2], number(words[3])))
        elif head.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise ValueError(f"device without terminals: {line}")
            sizes = dict(re.findall(r"(\w+)=([^\s]+)", line))
            devices.append((words[0], nodes[:-1], nodes[-1], sizes))
    if ports is None:
        raise ValueError("no .subckt line")
    return ports, resistors, devices


def resistance(resistors, port, nodes):
    """Effective resistance from port to each node, and to all of them tied together."""
    graph = {port}
    changed = True
    while changed:
        changed = False
        for a, b, _ in resistors:
            if (a in graph) != (b in graph):
                graph.update((a, b))
                changed = True
    missing = [node for node in nodes if node not in graph]
    if missing:
        raise ValueError(f"{len(missing)} nodes not reached from {port}, first {missing[0]}")
    index = {node: i for i, node in enumerate(sorted(graph - {port}))}
    size = len(index)
    laplacian = np.zeros((size, size))
    for a, b, value in resistors:
        if a not in graph:
            continue
        if value <= 0:
            raise ValueError(f"resistor of {value} ohm between {a} and {b}")
        conductance = 1.0 / value
        for x, y in ((a, b), (b, a)):
            if x != port:
                laplacian[index[x], index[x]] += conductance
                if y != port:
                    laplacian[index[x], index[y]] -= conductance
    each = {}
    targets = [node for node in dict.fromkeys(nodes) if node != port]
    if targets:
        inverse = np.linalg.inv(laplacian)
        each = {node: float(inverse[index[node], index[node]]) for node in targets}
    each.update({port: 0.0} if port in nodes else {})

    # all targets tied: short them into one node and solve for a unit current into it
    if not targets or port in nodes:
        return each, 0.0
    tied = [index[node] for node in targets]
    keep = [i for i in range(size) if i not in set(tied)]
    merged = np.zeros((len(keep) + 1, len(keep) + 1))
    position = {old: new for new, old in enumerate(keep)}
    for old in tied:
        position[old] = len(keep)
    rows, columns = np.nonzero(laplacian)
    for i, j in zip(rows, columns):
        merged[position[i], position[j]] += laplacian[i, j]
    current = np.zeros(len(keep) + 1)
    current[-1] = 1.0
    together = float(np.linalg.solve(merged, current)[-1])
    return each, together


def report(text, port, terminal, model):
    ports, resistors, devices = parse(text)
    if port not in ports:
        raise ValueError(f"{port} is not a port of the subcircuit ({' '.join(ports)})")
    column = TERMINALS[terminal]
    chosen = [(name, nodes) for name, nodes, device_model, _ in devices
              if model in device_model and len(nodes) > column
              and nodes[column].split("__")[0] == port]
    if not chosen:
        raise ValueError(f"no {model} device has its {terminal} on {port}")
    each, together = resistance(resistors, port, [nodes[column] for _, nodes in chosen])
    values = np.array([each[nodes[column]] for _, nodes in chosen])
    return {"devices": len(chosen), "resistors": len(resistors), "min": float(values.min()),
            "mean": float(values.mean()), "max": float(values.max()), "tied": together}


def main(argv):
    parser = argparse.ArgumentParser(description="Resistance from a port to device terminals of an rc extraction")
    parser.add_argument("netlist")
    parser.add_argument("port")
    parser.add_argument("terminal", choices=sorted(TERMINALS))
    parser.add_argument("--model", default="sky130_fd_pr__")
    args = parser.parse_args(argv)
    with open(args.netlist) as handle:
        figures = report(handle.read(), args.port, args.terminal, args.model)
    print(f"{args.port} to {figures['devices']} {args.terminal} terminals through {figures['resistors']} resistors")
    print(f"each: min {figures['min']:.4g} mean {figures['mean']:.4g} max {figures['max']:.4g} ohm")
    print(f"all tied: {figures['tied']:.4g} ohm")


if __name__ == "__main__":
    main(sys.argv[1:])
