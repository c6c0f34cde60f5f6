"""Wake-up of the output current after enable rises, from the waveform that the power-down deck writes."""
import settle


def wake_up(time_us, current_ua, edge_us, capture_ua=settle.CAPTURE_UA):
    """Time from the enable edge until the current stays within 1% of its final value, the peak
    current after the edge over that final value, and why the time may not count."""
    if not time_us[0] < edge_us < time_us[-1]:
        raise ValueError(f"the enable edge at {edge_us:.6g} us lies outside the run")
    after = time_us >= edge_us
    wake_us, reason = settle.settle_time(time_us[after] - edge_us, current_ua[after], capture_ua)
    final = current_ua[-1]
    if final <= 0:
        return wake_us, float("inf"), reason or f"final current {final:.4g} uA is not positive"
    return wake_us, current_ua[after].max() / final, reason
