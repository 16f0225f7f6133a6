"""Join the pieces of named nets (vss__label1xt5 and so on) and the ends of small resistors in an extracted netlist."""

import argparse
import re
import sys


class Nodes:
    def __init__(self, ports):
        self.parent = {}
        self.ports = set(ports)

    def find(self, node):
        while self.parent.get(node, node) != node:
            node = self.parent[node]
        return node

    def join(self, a, b):
        a, b = self.find(a), self.find(b)
        # Two ports keep their resistor, since one of them would lose its name.
        if a == b or a in self.ports and b in self.ports:
            return
        # keep a port's name, else the smaller name, so that runs agree
        if b in self.ports or (a not in self.ports and b < a):
            a, b = b, a
        self.parent[b] = a


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


def value(words, number):
    found = NUMBER.match(words[3].lower()) if len(words) > 3 else None
    if not found:
        raise ValueError(f"line {number}: cannot read the value of {words[0]}")
    return float(found[1]) * SCALE.get(found[2], 1)


def merge_block(block, nets, below):
    piece = re.compile(r"^(%s)__\S+$" % "|".join(map(re.escape, nets))) if nets else None
    nodes = Nodes(block[0][1].split()[2:] if block[0][1].lower().startswith(".subckt") else [])
    for number, line in block:
        words = line.split()
        if words and line[0] not in "*." and words[0][0].upper() == "R" and value(words, number) < below:
            nodes.join(words[1], words[2])

    def renamed(word):
        if "=" in word:
            return word
        if piece:
            word = piece.sub(r"\1", word)
        return nodes.find(word)

    kept, dropped = [], {"R": 0, "C": 0}
    for number, line in block:
        words = line.split()
        if not words or line[0] in "*.":
            kept.append(line)
            continue
        letter = words[0][0].upper()
        if letter in "RC":
            value(words, number)
            words = [words[0], renamed(words[1]), renamed(words[2])] + words[3:]
            if words[1] == words[2]:
                dropped[letter] += 1
                continue
        else:
            words = [words[0]] + [renamed(word) for word in words[1:]]
        kept.append(" ".join(words))
    return kept, dropped


def merge(lines, nets, below=0.0):
    """Return (the rewritten lines, {"R": dropped, "C": dropped}). below is in ohms; 0 shorts nothing."""
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ValueError("no .subckt")
    blocks, block = [], []
    for number, line in enumerate(lines, 1):
        if line.startswith("+"):
            raise ValueError(f"line {number}: continuation lines are not read")
        if line.lower().startswith(".subckt") and block:
            blocks.append(block)
            block = []
        block.append((number, line))
        if line.lower().startswith(".ends"):
            blocks.append(block)
            block = []
    if block:
        blocks.append(block)
    kept, dropped = [], {"R": 0, "C": 0}
    for block in blocks:
        more, less = merge_block(block, nets, below)
        kept += more
        for letter in dropped:
            dropped[letter] += less[letter]
    return kept, dropped


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("out")
    parser.add_argument("--net", action="append", default=[], help="a net whose pieces are joined, such as vss")
    parser.add_argument("--below", type=float, default=0.0, help="short every resistor under this many ohms")
    args = parser.parse_args(argv)
    if not args.net and args.below <= 0:
        parser.error("give --net or --below")
    try:
        with open(args.netlist) as source:
            lines = source.read().splitlines()
        kept, dropped = merge(lines, args.net, args.below)
    except (OSError, ValueError) as error:
        sys.exit(f"merge_body: {args.netlist}: {error}")
    with open(args.out, "w") as out:
        out.write("\n".join(kept) + "\n")
    print(f"{args.out}: {dropped['R']} resistors and {dropped['C']} capacitors dropped")


if __name__ == "__main__":
    main()
