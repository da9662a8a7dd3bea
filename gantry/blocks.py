"""Kit mismatch confined to one block of a netlist."""

from dataclasses import dataclass

KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")


class NetlistError(ValueError):
    pass


@dataclass
class Confined:
    text: str
    varied: int
    fixed: int


def _called(fields):
    names = [field for field in fields[1:] if "=" not in field]
    if not names:
        raise NetlistError(f"no subcircuit named in: {' '.join(fields)}")
    return names[-1].lower()


def _scan(lines):
    """Owner subcircuit of each line, and the subcircuits that each one calls."""
    owners, calls, stack = [], {}, []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if line.startswith("+"):
            raise NetlistError(f"line {number}: continuation lines are not read")
        if keyword == ".subckt":
            if len(fields) < 2:
                raise NetlistError(f"line {number}: .subckt without a name")
            stack.append(fields[1].lower())
            calls.setdefault(stack[-1], set())
        elif keyword == ".ends":
            if not stack:
                raise NetlistError(f"line {number}: .ends outside a subcircuit")
            stack.pop()
        elif keyword.startswith("x") and stack:
            calls[stack[-1]].add(_called(fields))
        owners.append(stack[-1] if stack else None)
    if stack:
        raise NetlistError(f"subcircuit {stack[-1]} has no .ends")
    return owners, calls


def blocks(calls):
    """Leaf blocks: the subcircuits with kit devices that a level calls or that nothing calls.

    A level (core, gantry_delay) has no kit device of its own and only instantiates.
    """
    kit = set(KIT_DEVICES)
    levels = {name for name, called in calls.items() if not called & kit}
    called_anywhere = set().union(*calls.values()) if calls else set()
    found = set()
    for name, called in calls.items():
        if name in levels:
            found |= {child for child in called if child in calls and child not in levels}
        elif name not in called_anywhere:
            found.add(name)
    return found


def _tree(name, calls):
    seen, todo = set(), [name]
    while todo:
        current = todo.pop()
        if current in seen or current not in calls:
            continue
        seen.add(current)
        todo.extend(calls[current])
    return seen


def confine_mismatch(text, block):
    """Append mm_ok=0 to every kit device outside BLOCK and the subcircuits it calls."""
    lines = text.splitlines()
    owners, calls = _scan(lines)
    if not any(called & set(KIT_DEVICES) for called in calls.values()):
        raise NetlistError("no kit device in the netlist")
    block = block.lower()
    found = blocks(calls)
    if block not in found:
        raise NetlistError(f"no block {block} (blocks: {', '.join(sorted(found)) or 'none'})")

    own = _tree(block, calls)
    for other in found - {block}:
        shared = own & _tree(other, calls)
        if shared:
            raise NetlistError(f"{', '.join(sorted(shared))} is called by both {block} and {other}")

    edited, varied, fixed = [], 0, 0
    for line, owner in zip(lines, owners):
        fields = line.split()
        if not (fields and fields[0][:1] in "Xx" and _called(fields) in KIT_DEVICES):
            edited.append(line)
            continue
        if owner in own:
            varied += 1
            edited.append(line)
            continue
        fixed += 1
        kept = [field for field in fields if not field.lower().startswith("mm_ok=")]
        edited.append(" ".join(kept + ["mm_ok=0"]))
    if not varied:
        raise NetlistError(f"block {block} holds no kit device")
    return Confined("\n".join(edited) + "\n", varied, fixed)
