"""The CIC decimator of sosdm/rtl/cic.v, register by register."""

ORDER = 3
FACTOR = 64
WIDTH = 19


def decimate(bits):
    """Words of the CIC for the bits (0 or 1) seen at the rising edges after reset release.

    Each bit is one clock edge of the RTL, so the registers update exactly as
    they do there, modulo 2^WIDTH.
    """
    modulus = 1 << WIDTH
    integrators = [0] * ORDER
    delays = [0] * ORDER
    count = 0
    words = []
    for index, bit in enumerate(bits):
        if not (bit == 0 or bit == 1):
            raise ValueError(f"bit {index} is {bit!r}, not 0 or 1")

        # combs, from the registers as they stand before this edge
        last = integrators[-1]
        combs = []
        value = last
        for delay in delays:
            value = (value - delay) % modulus
            combs.append(value)

        # each integrator adds the one before it as it stood before this edge
        steps = [int(bit)] + integrators[:-1]
        integrators = [(register + step) % modulus for register, step in zip(integrators, steps)]

        if count == FACTOR - 1:
            delays = [last] + combs[:-1]
            words.append(combs[-1])
        count = (count + 1) % FACTOR
    return words
