"""res_high_po's nominal kit model, for the generators that size its pieces: one head of HEAD_SHEET Ohm/sq
over w + HEAD_WIDTH_GAIN and a body of SHEET Ohm/sq over w - WIDTH_LOSS and l + LENGTH_GAIN."""

SHEET = 325.0
HEAD_SHEET = 345.8312
HEAD_WIDTH_GAIN = 0.1558
WIDTH_LOSS = 0.001
LENGTH_GAIN = 0.247


def head_ohms(width):
    return HEAD_SHEET / (width - WIDTH_LOSS + HEAD_WIDTH_GAIN)


def ohms(width, length):
    return head_ohms(width) + SHEET * (length + LENGTH_GAIN) / (width - WIDTH_LOSS)


def length(width, ohms):
    """The drawn length of a piece of the given width and resistance."""
    return (ohms - head_ohms(width)) * (width - WIDTH_LOSS) / SHEET - LENGTH_GAIN
