#!/usr/bin/env python3

import argparse
import ast
import operator
import re
import sys
from pathlib import Path

MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
RESISTORS = {"rppd"}
CAPACITORS = {"cap_cmim"}
KINDS = ("mos", "rppd", "cap_cmim")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


class NetlistError(Exception):
    pass


def spice_number(text):
    found = NUMBER.match(text.strip())
    if not found:
        raise NetlistError(f"not a number: {text!r}")
    return float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)


def evaluate(text, scope):
    text = text.strip()
    if text.startswith("{") and text.endswith("}") or text.startswith("'") and text.endswith("'"):
        text = text[1:-1]
    elif NUMBER.match(text):
        return spice_number(text)

    # numbers with suffixes become plain floats before python parses the expression
    def plain(match):
        return repr(spice_number(match.group(0)))

    expression = re.sub(r"(?<![\w.])(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?(?:meg|[tgkmunpf])?(?![\w.])", plain, text, flags=re.I)

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in scope:
                raise NetlistError(f"unknown parameter {node.id} in {text!r}")
            return scope[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise NetlistError(f"can't evaluate {text!r}")

    try:
        return walk(ast.parse(expression, mode="eval"))
    except SyntaxError:
        raise NetlistError(f"can't parse {text!r}") from None


def logical_lines(path):
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = re.split(r"\s[;$]|^[;$]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line.strip()))
    return lines


def split_parameters(words):
    """Positional words, then name=value pairs (spaces around = are joined first)."""
    text = re.sub(r"\s*=\s*", "=", " ".join(words))
    positional, parameters = [], {}
    for word in text.split():
        if "=" in word:
            name, value = word.split("=", 1)
            parameters[name.lower()] = value
        elif parameters:
            raise NetlistError(f"positional word {word!r} after parameters")
        else:
            positional.append(word)
    return positional, parameters


def read_subcircuits(paths):
    subcircuits = {}
    for path in paths:
        current = None
        for number, line in logical_lines(path):
            where = f"{path}:{number}"
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                positional, defaults = split_parameters(words[1:])
                current = {"name": positional[0].lower(), "file": path, "defaults": defaults, "lines": []}
                if current["name"] in subcircuits:
                    raise NetlistError(f"{where}: subcircuit {positional[0]} is defined twice")
                subcircuits[current["name"]] = current
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(f"{where}: .ends outside a subcircuit")
                current = None
            elif keyword in (".include", ".lib", ".end"):
                continue
            elif keyword.startswith("."):
                raise NetlistError(f"{where}: unexpected {words[0]}")
            elif current is None:
                raise NetlistError(f"{where}: an element outside a subcircuit")
            else:
                current["lines"].append((where, words))
        if current is not None:
            raise NetlistError(f"{path}: subcircuit {current['name']} has no .ends")
    return subcircuits


# The kit's w is the total width of all ng fingers, so a gate is w*l*m whatever ng is.
# rppd counts its body w*l without the contact heads, and cap_cmim its plate w*l.
def device_area(model, parameters, scope, where):
    def value(name):
        if name not in parameters:
            raise NetlistError(f"{where}: {model} has no {name}=")
        return evaluate(parameters[name], scope)

    multiplier = evaluate(parameters["m"], scope) if "m" in parameters else 1.0
    if model in MOS:
        return "mos", value("w") * value("l") * multiplier
    if model in RESISTORS | CAPACITORS:
        return ("rppd" if model in RESISTORS else "cap_cmim"), value("w") * value("l") * multiplier
    raise NetlistError(f"{where}: unknown device {model}")


def areas(name, subcircuits, overrides=None, stack=()):
    """Square metres of each kind in one instance of the subcircuit."""
    if name in stack:
        raise NetlistError(f"subcircuit {name} instantiates itself")
    subcircuit = subcircuits[name]
    scope = {key: evaluate(text, {}) for key, text in subcircuit["defaults"].items()}
    scope.update(overrides or {})
    totals = dict.fromkeys(KINDS, 0.0)
    for where, words in subcircuit["lines"]:
        element = words[0]
        if element.lower().startswith("cw_"):
            continue
        if element[0] not in "xX":
            raise NetlistError(f"{where}: {element} is neither a device of the kit nor a wire load")
        positional, parameters = split_parameters(words[1:])
        model = positional[-1].lower()
        if model in subcircuits:
            multiplier = evaluate(parameters.pop("m"), scope) if "m" in parameters else 1.0
            inner = {key: evaluate(text, scope) for key, text in parameters.items()}
            child = areas(model, subcircuits, inner, stack + (name,))
            for kind in KINDS:
                totals[kind] += child[kind] * multiplier
        else:
            kind, area = device_area(model, parameters, scope, where)
            totals[kind] += area
    return totals


def table(rows, headers):
    widths = [max(len(str(cell)) for cell in column) for column in zip(headers, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(headers, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def um2(value):
    return f"{value * 1e12:,.1f}"


def main():
    parser = argparse.ArgumentParser(description="Sums the device areas of each block in circuits/*.sp as an rst table.")
    parser.add_argument("--circuits", default="circuits", help="folder of one block a file")
    parser.add_argument("--top", default="pll", help="the loop top, which sets how often each block is used")
    parser.add_argument("--out", help="rst file to write (default: standard output)")
    args = parser.parse_args()

    folder = Path(args.circuits)
    paths = sorted(folder.glob("*.sp"))
    if not paths:
        raise NetlistError(f"no netlist in {folder}")
    subcircuits = read_subcircuits(paths)
    if args.top not in subcircuits:
        raise NetlistError(f"no subcircuit {args.top} in {folder}")

    # the blocks are what the top places directly, in the order of their first instance
    placed = {}
    for _, words in subcircuits[args.top]["lines"]:
        model = split_parameters(words[1:])[0][-1].lower()
        if words[0][0] in "xX" and model in subcircuits:
            placed[model] = placed.get(model, 0) + 1

    rows = []
    for block, count in placed.items():
        each = areas(block, subcircuits)
        total = sum(each.values())
        rows.append([block, f"{count}", um2(each["mos"]), um2(each["rppd"]), um2(each["cap_cmim"]), um2(total), um2(total * count)])
    loop = areas(args.top, subcircuits)
    rows.append([f"{args.top}, every block", "", um2(loop["mos"]), um2(loop["rppd"]), um2(loop["cap_cmim"]), "", um2(sum(loop.values()))])

    headers = ["Block", "Instances", "MOS gate (µm²)", "rppd body (µm²)", "cap_cmim plate (µm²)", "One instance (µm²)", "All instances (µm²)"]
    lines = [f".. written by doc/block_area.py from {args.circuits}/*.sp; run it again rather than edit", ""]
    lines += table(rows, headers)
    text = "\n".join(lines) + "\n"
    if args.out:
        Path(args.out).write_text(text)
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    try:
        main()
    except (NetlistError, OSError) as error:
        sys.exit(f"block_area: {error}")
