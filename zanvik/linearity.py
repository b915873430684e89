"""Static linearity from DC conversions."""
import numpy as np

LSB_VOLTS = 2.0 / 1024


def endpoint_fit(inputs, codes):
    """Deviation of each code from the line through the first and last points, in LSB, in input order."""
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if inputs.shape != codes.shape or inputs.size < 3:
        raise ValueError("an endpoint fit needs at least three inputs with one code each")
    order = np.argsort(inputs)
    low, high = order[0], order[-1]
    if inputs[high] == inputs[low]:
        raise ValueError("the end points have the same input")
    slope = (codes[high] - codes[low]) / (inputs[high] - inputs[low])
    line = codes[low] + slope * (inputs - inputs[low])
    return codes - line, slope


def worst_inl(inputs, codes):
    """The deviation of largest magnitude, with its sign."""
    deviation = endpoint_fit(inputs, codes)[0]
    return float(deviation[np.argmax(np.abs(deviation))])


def gain_error_pct(inputs, codes):
    """Endpoint slope against the ideal 1/LSB, in percent."""
    slope = endpoint_fit(inputs, codes)[1]
    return float((slope * LSB_VOLTS - 1) * 100)
