SPAN = 255


def stepped_codes(bits=96):
    """Codes of the whole-span sweep, code_i = round(255 i / (bits - 1))."""
    return [int(SPAN * i / (bits - 1) + 0.5) for i in range(bits)]


def metastable_code(records):
    """Code where the bits change from 0 to 1.

    With noise the bits near the point are mixed, so the boundary is the one that
    disagrees with the fewest bits (0 below, 1 above). Equal scores are averaged.
    """
    codes = sorted({record.code for record in records})
    if len(codes) < 2:
        raise ValueError("the sweep needs at least two codes")
    candidates = [codes[0] - 0.5] + [(low + high) / 2 for low, high in zip(codes, codes[1:])] + [codes[-1] + 0.5]
    scores = []
    for boundary in candidates:
        wrong = sum(1 for record in records if (record.code > boundary) != bool(record.bit))
        scores.append(wrong)
    best = min(scores)
    chosen = [boundary for boundary, score in zip(candidates, scores) if score == best]
    if chosen[0] == candidates[0] or chosen[-1] == candidates[-1]:
        raise ValueError("the bits do not change across the sweep")
    return (chosen[0] + chosen[-1]) / 2


def nearest(records, code):
    """Record whose code is nearest the given code; the lower code wins a tie."""
    return min(records, key=lambda record: (abs(record.code - code), record.code))


def td_rise_units(records, metastable):
    """t_d at the code nearest m minus t_d 50 LSB away, on the side with more span."""
    far = metastable + 50 if metastable < SPAN / 2 else metastable - 50
    return nearest(records, metastable).td - nearest(records, far).td


def bits_differ(records, metastable):
    """1 when the bits at the codes nearest m-20 and m+20 differ."""
    below = nearest(records, metastable - 20)
    above = nearest(records, metastable + 20)
    return int(below.bit != above.bit)
