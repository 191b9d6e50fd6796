# Structural netlists
import re
from dataclasses import dataclass, field


class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    master: str
    pins: dict = field(default_factory=dict)


@dataclass
class Netlist:
    name: str
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    instances: list = field(default_factory=list)

    def add(self, name, master, **pins):
        if any(instance.name == name for instance in self.instances):
            raise NetlistError(f"instance {name} is added twice")
        instance = Instance(name, master, dict(pins))
        self.instances.append(instance)
        return instance

    def nets(self):
        """Every net, ports first, in order of appearance."""
        seen = dict.fromkeys(self.inputs + self.outputs)
        for instance in self.instances:
            seen.update(dict.fromkeys(instance.pins.values()))
        return list(seen)


IDENTIFIER = r"[A-Za-z_][A-Za-z0-9_$]*"


def to_verilog(netlist, header):
    """Verilog text of a netlist; header is the list of comment lines that open the file."""
    ports = netlist.inputs + netlist.outputs
    for name in netlist.nets() + [netlist.name] + [instance.name for instance in netlist.instances]:
        if not re.fullmatch(IDENTIFIER, name):
            raise NetlistError(f"{name!r} is not a plain Verilog identifier")
    lines = [f"// {line}" if line else "//" for line in header]
    lines.append(f"module {netlist.name} (")
    lines += [f"  {port}," for port in ports[:-1]] + [f"  {ports[-1]}", ");"]
    lines += [f"  input {port};" for port in netlist.inputs]
    lines += [f"  output {port};" for port in netlist.outputs]
    lines += [f"  wire {net};" for net in netlist.nets() if net not in ports]
    for instance in netlist.instances:
        lines.append("")
        lines.append(f"  {instance.master} {instance.name} (")
        pins = [f"    .{pin}({net})" for pin, net in instance.pins.items()]
        lines += [pin + "," for pin in pins[:-1]] + [pins[-1], "  );"]
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# reading

TOKEN = re.compile(rf"\s+|//[^\n]*|/\*.*?\*/|(?P<word>{IDENTIFIER})|(?P<mark>[(),;.])|(?P<other>\S)", re.DOTALL)


def tokens(text):
    """(token, line) pairs without spaces and comments; anything else stops the read."""
    found = []
    for match in TOKEN.finditer(text):
        line = text.count("\n", 0, match.start()) + 1
        if match.group("other"):
            raise NetlistError(f"line {line}: {match.group('other')!r} is outside the structural subset")
        value = match.group("word") or match.group("mark")
        if value:
            found.append((value, line))
    return found


class Reader:
    def __init__(self, text):
        self.tokens = tokens(text)
        self.at = 0

    def line(self):
        return self.tokens[min(self.at, len(self.tokens) - 1)][1] if self.tokens else 1

    def peek(self):
        return self.tokens[self.at][0] if self.at < len(self.tokens) else None

    def take(self, expected=None):
        value = self.peek()
        if value is None:
            raise NetlistError(f"line {self.line()}: the file ends early")
        if expected is not None and value != expected:
            raise NetlistError(f"line {self.line()}: {expected!r} expected, found {value!r}")
        self.at += 1
        return value

    def name(self):
        value = self.take()
        if not re.fullmatch(IDENTIFIER, value):
            raise NetlistError(f"line {self.line()}: a name expected, found {value!r}")
        return value

    def names_until(self, end):
        names = [self.name()]
        while self.peek() == ",":
            self.take(",")
            names.append(self.name())
        self.take(end)
        return names


def read_verilog(text):
    """One flat module of named-port instances, as the writer makes it."""
    reader = Reader(text)
    reader.take("module")
    netlist = Netlist(reader.name())
    reader.take("(")
    ports = []
    if reader.peek() == ")":
        reader.take(")")
    else:
        ports = reader.names_until(")")
    reader.take(";")
    wires = set()

    while reader.peek() != "endmodule":
        line = reader.line()
        word = reader.name()
        if word in ("input", "output", "wire"):
            names = reader.names_until(";")
            if word == "input":
                netlist.inputs += names
            elif word == "output":
                netlist.outputs += names
            else:
                wires.update(names)
            continue
        if word in ("inout", "assign", "reg", "module", "parameter"):
            raise NetlistError(f"line {line}: {word} is outside the structural subset")
        instance = Instance(reader.name(), word)
        reader.take("(")
        while True:
            reader.take(".")
            pin = reader.name()
            reader.take("(")
            if pin in instance.pins:
                raise NetlistError(f"line {line}: {instance.name} connects {pin} twice")
            instance.pins[pin] = reader.name()
            reader.take(")")
            mark = reader.take()
            if mark == ")":
                break
            if mark != ",":
                raise NetlistError(f"line {line}: ',' or ')' expected in {instance.name}, found {mark!r}")
        reader.take(";")
        if any(other.name == instance.name for other in netlist.instances):
            raise NetlistError(f"line {line}: instance {instance.name} appears twice")
        netlist.instances.append(instance)
    reader.take("endmodule")
    if reader.peek() is not None:
        raise NetlistError(f"line {reader.line()}: text after endmodule")

    # check declarations
    declared = netlist.inputs + netlist.outputs
    if sorted(declared) != sorted(ports) or len(set(declared)) != len(declared):
        raise NetlistError(f"the port list of {netlist.name} does not match its input and output lines")
    known = wires | set(declared)
    for instance in netlist.instances:
        for pin, net in instance.pins.items():
            if net not in known:
                raise NetlistError(f"{instance.name}.{pin} is on {net}, which is not declared")
    return netlist
