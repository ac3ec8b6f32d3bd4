import cmath
import math


def lowpass(frequency, centre, quality):
    ratio = frequency / centre
    return 1 / (1 - ratio * ratio + 1j * ratio / quality)


def highpass(frequency, centre, quality):
    ratio = frequency / centre
    return -ratio * ratio / (1 - ratio * ratio + 1j * ratio / quality)


def sweep(low, high, per_decade=2000):
    count = round(math.log10(high / low) * per_decade)
    return [low * (high / low) ** (index / count) for index in range(count + 1)]


def phase(gain, frequency, start=10.0):
    # unwrapped from the start of the sweep, as cph does
    degrees = math.degrees(cmath.phase(gain(start)))
    previous = gain(start)
    for point in sweep(start, frequency, 2000)[1:]:
        value = gain(point)
        degrees += math.degrees(cmath.phase(value / previous))
        previous = value
    return degrees


def crossings(gain, low=10.0, high=1e9):
    found = []
    points = sweep(low, high)
    for left, right in zip(points, points[1:]):
        above = abs(gain(left)) >= 1
        if above == (abs(gain(right)) >= 1):
            continue
        for _ in range(100):
            middle = math.sqrt(left * right)
            left, right = (middle, right) if (abs(gain(middle)) >= 1) == above else (left, middle)
        found.append(math.sqrt(left * right))
    return found


def margins(gain, start=10.0):
    return [(frequency, 180 - abs(phase(gain, frequency, start))) for frequency in crossings(gain, start)]


def least_margin(gain, start=10.0):
    """The phase margin that the loop bench prints, from the exact response."""
    found = margins(gain, start)
    if not found:
        return -180
    least = min(margin for _, margin in found)
    largest = 0.0
    degrees = math.degrees(cmath.phase(gain(start)))
    previous = gain(start)
    for point in sweep(start, 1e9)[1:]:
        value = gain(point)
        degrees += math.degrees(cmath.phase(value / previous))
        previous = value
        if abs(value) > 1:
            largest = max(largest, abs(degrees))
    return min(least, 180 - largest) if largest >= 180 else least
