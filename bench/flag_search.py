"""Skew searches for the detector's window flags, shared by benches model and pfdcp."""

import measure


def next_skews(tried, spacing, count):
    """Skew magnitudes (s) to try next for one flag, or [] once the tried ones bracket its threshold.

    tried is {skew: raised}. A flag raised at the smallest skew tried gets count more skews below it,
    and one clear at the largest gets count more above it, spacing apart. Skews at or under zero are
    left out, so a flag raised at every positive skew fails."""
    if not tried:
        raise measure.MeasureError("no skew tried")
    order = sorted(tried)
    turns = [skew for earlier, skew in zip(order, order[1:]) if tried[earlier] and not tried[skew]]
    if turns:
        raise measure.MeasureError(f"the flag clears again at {turns[0] * 1e12:.1f} ps as the skew grows")
    low, high = order[0], order[-1]
    if not tried[low] and tried[high]:
        return []
    if tried[low]:
        below = [low - spacing * step for step in range(1, count + 1)]
        below = [skew for skew in below if skew > spacing / 10]
        if not below:
            raise measure.MeasureError(f"the flag is raised at every skew down to {low * 1e12:.1f} ps")
        return below
    return [high + spacing * step for step in range(1, count + 1)]


def bracket(first, flags_at, spacing, widenings):
    """{key: {skew: raised}} with every key's threshold bracketed.

    first is {key: skew magnitudes (s)} of each flag's first try, and flags_at([(key, skew), ...]) runs
    those cases at once and gives whether each raised its flag. A flag that brackets no threshold is
    tried again beyond the end that missed, as many skews as its first try had, up to widenings more
    runs; one that still misses fails."""
    tried = {key: {} for key in first}
    pending = {key: [float(skew) for skew in skews] for key, skews in first.items()}
    for _ in range(widenings + 1):
        cases = [(key, skew) for key, skews in pending.items() for skew in skews]
        raised = flags_at(cases)
        if len(raised) != len(cases):
            raise measure.MeasureError(f"{len(raised)} flags read for {len(cases)} skews")
        for (key, skew), flag in zip(cases, raised):
            tried[key][skew] = bool(flag)
        pending = {}
        for key, seen in tried.items():
            more = next_skews(seen, spacing, len(first[key]))
            if more:
                pending[key] = more
        if not pending:
            return tried
    missed = ", ".join(f"{key} ({min(tried[key]) * 1e12:.1f} to {max(tried[key]) * 1e12:.1f} ps)" for key in pending)
    raise measure.MeasureError(f"after {widenings} widenings the flags of {missed} still do not bracket the threshold")
