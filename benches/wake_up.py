"""Wake-up of the output current after enable rises, from the waveform that the power-down deck writes."""
import settle


def wake_up(time_us, current_ua, edge_us, capture_ua=settle.CAPTURE_UA):
    """Time from the enable edge until the current stays within 1% of its final value, the peak
    current after the edge over that final value, and why the time may not count."""
    if not time_us[0] < edge_us < time_us[-1]:
        raise ValueError(f"the enable edge at {edge_us:.6g} us lies outside the run")
    after = time_us >= edge_us
    wake_us, reason = settle.settle_time(time_us[after] - edge_us, current_ua[after], capture_ua)
    try:
        peak = settle.peak_ratio(current_ua[after])
    except ValueError as error:
        # no final current to compare with: the peak counts as infinite, so its row fails
        return wake_us, float("inf"), reason or str(error)
    return wake_us, peak, reason
