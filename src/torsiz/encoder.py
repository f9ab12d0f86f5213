"""q4's encoder as gates: the XOR tree from T1..T15 to the Gray code, the Gray register (clock PG), the XOR chain
to binary and the binary register (clock PB). Render and the sparkle bench read it from here."""

from . import decode

# Gray bit: the taps XORed into it, as a balanced tree
GRAY_TAPS = {3: [8], 2: [4, 12], 1: [2, 6, 10, 14], 0: [1, 3, 5, 7, 9, 11, 13, 15]}

# Sparkle bench: one word a cycle, words change at the start of a cycle
SPARKLE = {"period_ns": 1000, "edge_ns": 5, "pg_ns": 300, "pb_ns": 650, "clock_ns": 200, "ceiling_ns": 20}


def gates():
    """[(kind, instance, inputs, output)] with kind xor2 or register; ports T1..T15, PG, PB, B3..B0; inner nets
    g2..g0 (Gray; G3 is T8), q3..q0 (Gray register), d2..d0 (binary chain; b3's is q3). A register's second
    input is its clock."""
    out = []
    count = 0

    def xor(a, b, y):
        nonlocal count
        count += 1
        out.append(("xor2", f"xx{count}", [a, b], y))

    for bit, taps in GRAY_TAPS.items():
        level = [f"T{k}" for k in taps]
        depth = 0
        while len(level) > 1:
            depth += 1
            nxt = []
            for i in range(0, len(level), 2):
                net = f"g{bit}" if len(level) == 2 else f"g{bit}_{depth}_{i // 2}"
                xor(level[i], level[i + 1], net)
                nxt.append(net)
            level = nxt
    for bit in range(3, -1, -1):
        out.append(("register", f"xg{bit}", [gray_net(bit), "PG"], f"q{bit}"))
    for bit in (2, 1, 0):
        xor(chain_net(bit + 1), f"q{bit}", chain_net(bit))
    for bit in range(3, -1, -1):
        out.append(("register", f"xb{bit}", [chain_net(bit), "PB"], f"B{bit}"))
    return out


def gray_net(bit):
    return f"T{GRAY_TAPS[bit][0]}" if len(GRAY_TAPS[bit]) == 1 else f"g{bit}"


def chain_net(bit):
    """The net of binary bit before the B register: b3 = G3 needs no gate."""
    return "q3" if bit == 3 else f"d{bit}"


def sparkle_sources(words=None, timing=SPARKLE):
    """{net: PWL text} driving t1..t15 with one word a cycle, 0/1 as 0 V / {vdd}."""
    words = decode.sparkle_words() if words is None else words
    period, edge = timing["period_ns"], timing["edge_ns"]
    out = {}
    for k in range(decode.WORD):
        points = [(0, words[0][k])]
        for cycle in range(1, len(words)):
            before, after = words[cycle - 1][k], words[cycle][k]
            if before != after:
                start = cycle * period
                points += [(start, before), (start + edge, after)]
        out[f"t{k + 1}"] = " ".join(f"{t}n {'{vdd}' if bit else 0}" for t, bit in points)
    return out
