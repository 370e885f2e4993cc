"""res_high_po's nominal kit model, for the generators that size its pieces: one head of HEAD_SHEET Ohm/sq
over w + HEAD_WIDTH_GAIN and a body of SHEET Ohm/sq over w - WIDTH_LOSS and l + LENGTH_GAIN."""

SHEET = 325.0
HEAD_SHEET = 345.8312
HEAD_WIDTH_GAIN = 0.1558
WIDTH_LOSS = 0.001
LENGTH_GAIN = 0.247


def ohms(width, length):
    head = HEAD_SHEET / (width - WIDTH_LOSS + HEAD_WIDTH_GAIN)
    return head + SHEET * (length + LENGTH_GAIN) / (width - WIDTH_LOSS)
