"""Threshold mismatch on BSIM-CMG instances"""
import hashlib
import math
import pathlib
import re

import numpy as np

# 10 mV on a one-fin device, over the square root of the fin count
SIGMA_ONE_FIN = 10e-3

SUBCKT = re.compile(r"(?i)^\s*\.subckt\s+(\S+)")
ENDS = re.compile(r"(?i)^\s*\.ends\b")
INCLUDE = re.compile(r"(?i)^\s*\.inc(?:lude)?\s+(\S+)")
PARAMETER = re.compile(r"^([A-Za-z_][\w]*)=(\S+)$")


class MismatchError(ValueError):
    """A netlist that the mismatch transform cannot read"""


def sigma(nfin, one_fin=SIGMA_ONE_FIN):
    if nfin < 1:
        raise MismatchError(f"nfin must be at least 1, got {nfin}")
    return one_fin / math.sqrt(nfin)


def read_netlist(path, depth=0):
    """Netlist text with every .include written out in place"""
    path = pathlib.Path(path)
    if depth > 8:
        raise MismatchError(f"{path}: includes nested too deep")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            target = pathlib.Path(match.group(1).strip("'\""))
            if not target.is_absolute():
                target = path.parent / target
            # model cards stay included, since they hold no subcircuit
            if target.suffix in (".pm", ".lib", ".mod"):
                lines.append(line)
            elif not target.is_file():
                raise MismatchError(f"{path}: missing include {target}")
            else:
                lines.append(read_netlist(target, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def _statements(text):
    """Physical lines grouped into statements, joining '+' continuations"""
    groups = []
    for line in text.splitlines():
        if line.lstrip().startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def _split_comment(line):
    for mark in (" $", "\t$", ";"):
        index = line.find(mark)
        if index >= 0:
            return line[:index], line[index:]
    return line, ""


def _device(statement):
    """Name, nodes, model and parameters of one N device statement"""
    body = " ".join(_split_comment(line)[0].lstrip().lstrip("+") for line in statement)
    tokens = body.split()
    positional = [token for token in tokens if "=" not in token]
    named = [token for token in tokens if "=" in token]
    if tokens[len(positional):] != named:
        raise MismatchError(f"device line out of order: {statement[0].strip()}")
    if len(positional) != 6:
        raise MismatchError(f"device needs drain, gate, source, bulk and model: {statement[0].strip()}")
    parameters = {}
    for token in named:
        match = PARAMETER.match(token)
        if not match:
            raise MismatchError(f"bad parameter {token!r}: {statement[0].strip()}")
        parameters[match.group(1).lower()] = match.group(2)
    if "delvtrand" in parameters:
        raise MismatchError(f"device already carries delvtrand: {statement[0].strip()}")
    try:
        nfin = int(parameters["nfin"])
    except KeyError:
        raise MismatchError(f"device has no nfin: {statement[0].strip()}") from None
    except ValueError:
        raise MismatchError(f"nfin is not a whole number: {statement[0].strip()}") from None
    if nfin < 1:
        raise MismatchError(f"nfin below 1: {statement[0].strip()}")
    return positional[0], nfin


def copy_cell(text, cell, suffix, children=()):
    """Subcircuit cell copied as cell_suffix, calling children_suffix for each child named"""
    groups = _statements(text)
    body = None
    depth = 0
    for group in groups:
        line = group[0]
        if body is None:
            match = SUBCKT.match(line)
            if match and match.group(1).lower() == cell.lower():
                body = [[re.sub(r"(?i)(\.subckt\s+)\S+", rf"\g<1>{cell}_{suffix}", line, count=1)] + group[1:]]
                depth = 1
            continue
        if SUBCKT.match(line):
            depth += 1
        elif ENDS.match(line):
            depth -= 1
            if depth == 0:
                body.append([".ends"])
                break
        body.append(group)
    if body is None:
        raise MismatchError(f"subcircuit {cell} not found")
    if depth:
        raise MismatchError(f"subcircuit {cell} has no .ends")

    # rename the calls of the children
    names = {child.lower() for child in children}
    for group in body:
        if group[0].lstrip()[:1].lower() != "x":
            continue
        code, comment = _split_comment(group[-1])
        tokens = code.split()
        positional = [index for index, token in enumerate(tokens) if "=" not in token]
        last = positional[-1]
        if len(group) == 1 and last > 0 and tokens[last].lower() in names:
            tokens[last] = f"{tokens[last]}_{suffix}"
            group[-1] = " ".join(tokens) + comment
        elif any(token.lower() in names for token in " ".join(group).split()):
            raise MismatchError(f"cannot rename the child call: {group[0].strip()}")
    return "\n".join(line for group in body for line in group) + "\n"


def unit_draw(seed, path):
    """Standard normal draw of one device, from the seed and the device's path alone

    The path is lower case, since SPICE names are, so that neither the place of the device in the
    deck nor the case of its name changes the draw.
    """
    digest = hashlib.sha256(f"{int(seed)}/{path.lower()}".encode()).digest()
    key = [int.from_bytes(digest[index:index + 4], "little") for index in range(0, 16, 4)]
    return float(np.random.default_rng(key).standard_normal())


def apply(text, cells, seed, one_fin=SIGMA_ONE_FIN):
    """Netlist with a seeded threshold offset on every device of the named subcircuits

    Each offset is drawn from the seed and the device's path (cell.device), so it does not follow
    the order of the deck. A cell written out more than once (a netlister repeats a cell that
    another uses) must hold the same devices each time, and every copy gets the same offsets.
    Returns the new text and the offsets in deck order, as (cell, device, nfin, volts), from the
    first copy of each cell.
    """
    wanted = {cell.lower() for cell in cells}
    found = {}
    stack = []
    offsets = []
    devices = []
    out = []
    for group in _statements(text):
        line = group[0]
        match = SUBCKT.match(line)
        if match:
            stack.append(match.group(1).lower())
            devices.append([])
        elif ENDS.match(line):
            if not stack:
                raise MismatchError(".ends without .subckt")
            cell, listed = stack.pop(), devices.pop()
            if cell in wanted:
                if cell not in found:
                    found[cell] = listed
                elif found[cell] != listed:
                    raise MismatchError(f"subcircuit {cell} is written twice with other devices")
        elif stack and stack[-1] in wanted:
            first = line.lstrip()[:1].lower()
            if first == "m":
                raise MismatchError(f"MOS device that is not a BSIM-CMG instance: {line.strip()}")
            if first == "n":
                name, nfin = _device(group)
                path = f"{stack[-1]}.{name.lower()}"
                # two devices of one name would draw the same offset
                if any(path == f"{stack[-1]}.{seen.lower()}" for seen, _ in devices[-1]):
                    raise MismatchError(f"device {name} appears twice in {stack[-1]}")
                devices[-1].append((name, nfin))
                offset = unit_draw(seed, path) * sigma(nfin, one_fin)
                if stack[-1] not in found:
                    offsets.append((stack[-1], name, nfin, offset))
                code, comment = _split_comment(group[-1])
                line = f"{code.rstrip()} delvtrand={offset:.6e}"
                group = group[:-1] + [f"{line} {comment.lstrip()}" if comment else line]
        out.extend(group)
    if stack:
        raise MismatchError(f"subcircuit {stack[-1]} has no .ends")
    missing = wanted - set(found)
    if missing:
        raise MismatchError("subcircuits not found: " + ", ".join(sorted(missing)))
    return "\n".join(out) + "\n", offsets
