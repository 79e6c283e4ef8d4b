"""PRBS31 bits and their photodiode stimulus, with the PRBS7 benches' bit period and edges."""

from measure.prbs import BIT_PS, EDGE_PS, LEAD_IN_PS, current_text, spice_number

LENGTH = 31
TAP = 28
ALL_ONES = (1 << LENGTH) - 1


class StimulusError(Exception):
    pass


def prbs31(count, register=ALL_ONES):
    """Bits of x^31 + x^28 + 1, oldest bit out first, as measure.prbs does PRBS7."""
    if not 0 < register <= ALL_ONES:
        raise StimulusError(f"a PRBS31 register of {register:#x} is not 31 bits and never all zeros")
    if count < 1:
        raise StimulusError(f"{count} bits asked for")
    bits = []
    for _ in range(count):
        bits.append((register >> (LENGTH - 1)) & 1)
        feedback = ((register >> (LENGTH - 1)) ^ (register >> (TAP - 1))) & 1
        register = ((register << 1) | feedback) & ALL_ONES
    return bits


def pwl_points(bits, low, high, bit_ps=BIT_PS, lead_in_ps=LEAD_IN_PS, edge_ps=EDGE_PS):
    """(time in ps, current in A) corners: the mean until the first bit, then the bits."""
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise StimulusError("the bits must be a non-empty list of 0 and 1")
    if not 0 < edge_ps < bit_ps:
        raise StimulusError(f"an edge of {edge_ps:g} ps does not fit a bit of {bit_ps:g} ps")
    level = [high if bit else low for bit in bits]
    half = edge_ps / 2
    points = [(0.0, (low + high) / 2), (lead_in_ps, (low + high) / 2), (lead_in_ps + half, level[0])]

    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            boundary = lead_in_ps + index * bit_ps
            points.append((boundary - half, level[index - 1]))
            points.append((boundary + half, level[index]))

    points.append((lead_in_ps + len(bits) * bit_ps, level[-1]))
    return points


def source_lines(bits, low, high, name="ipd", pairs_per_line=4):
    """A PWL current source into node pd. It carries ac 1 as well, because ngspice's noise analysis
    silently gives nothing for an input source without an ac value."""
    words = [f"{spice_number(time * 1e-12, 1e-12)}p {current_text(amps)}" for time, amps in pwl_points(bits, low, high)]
    lines = [f"{name} 0 pd dc 0 ac 1 PWL("]
    for start in range(0, len(words), pairs_per_line):
        lines.append("+ " + "  ".join(words[start:start + pairs_per_line]))
    lines.append("+ )")
    return lines
