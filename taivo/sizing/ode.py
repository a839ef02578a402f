# ------------------------------------------------------------------
# ode.py   numerical integration of the boost loop
# ------------------------------------------------------------------
import numpy as np
from scipy.integrate import solve_ivp

RTOL = 1e-10
ATOL = 1e-13

# samples per pulse for the peak
PEAK_SAMPLES = 30001


def _rates(inductance, resistance, capacitance, drive, sink):
    def rates(t, state):
        v, i = state
        return [(i - sink) / capacitance, (drive - resistance * i - v) / inductance]
    return rates


def loop_ode(inductance, resistance, capacitance, drive, v0, i0, times, sink=0.0):
    """Capacitor voltage and current of the loop at the given times (ascending, from 0)."""
    times = np.asarray(times, float)
    if times.size == 0 or times[0] < 0 or np.any(np.diff(times) <= 0):
        raise ValueError("times must ascend from 0 or later")
    solution = solve_ivp(_rates(inductance, resistance, capacitance, drive, sink),
                         (0.0, float(times[-1])), [v0, i0], method="DOP853",
                         t_eval=times, rtol=RTOL, atol=ATOL)
    if not solution.success:
        raise RuntimeError(f"solve_ivp failed: {solution.message}")
    return solution.y[0], solution.y[1]


def _until(rates, start, state, t_stop, level):
    """Integrate from start until v rises through level; the time and state there, or None."""
    def crossing(t, y):
        return y[0] - level
    crossing.terminal  = True
    crossing.direction = 1

    solution = solve_ivp(rates, (start, t_stop), state, method="DOP853", events=crossing,
                         rtol=RTOL, atol=ATOL, dense_output=True)
    if not solution.success:
        raise RuntimeError(f"solve_ivp failed: {solution.message}")
    if solution.t_events[0].size == 0:
        return None, solution
    return float(solution.t_events[0][0]), solution


def pulse_ode(boost, fired, code, t_stop):
    """Release, VSS crossing and peak of a Boost pulse, integrated phase by phase.

    Returns a dict of t_release, i_release, t_cross, i_cross, t_peak and i_peak.
    """
    loop  = boost.loop
    sink  = loop.target(code)
    v, boosted = boost.share(fired)
    state = [v, loop.i_bias]
    t     = 0.0
    grid  = np.linspace(0.0, t_stop, PEAK_SAMPLES)
    peaks = [(0.0, loop.i_bias)]

    def record(solution, start, stop):
        inside = grid[(grid >= start) & (grid <= stop)]
        if inside.size:
            currents = solution.sol(inside)[1]
            k = int(np.argmax(currents))
            peaks.append((float(inside[k]), float(currents[k])))

    # boost
    if boosted:
        rates = _rates(loop.inductance, loop.resistance, fired * boost.c_cell + boost.c_ldn,
                       loop.drive, 0.0)
        t_event, solution = _until(rates, t, state, t_stop, boost.v_release)
        if t_event is None:
            raise ValueError("B never rises to the release level within the pulse")
        record(solution, t, t_event)
        state = [boost.v_release, float(solution.sol(t_event)[1])]
        t     = t_event
    t_release, i_release = t, state[1]

    # climb of LDN alone
    if state[0] < 0:
        rates = _rates(loop.inductance, loop.resistance, boost.c_ldn, loop.drive, 0.0)
        t_event, solution = _until(rates, t, state, t_stop, 0.0)
        if t_event is None:
            raise ValueError("LDN stays below VSS to the end of the pulse")
        record(solution, t, t_event)
        state = [0.0, float(solution.sol(t_event)[1])]
        t     = t_event
    t_cross, i_cross = t, state[1]

    # drive
    rates    = _rates(loop.inductance, loop.resistance, boost.c_ldn, loop.drive, sink)
    solution = solve_ivp(rates, (t, t_stop), state, method="DOP853", rtol=RTOL, atol=ATOL,
                         dense_output=True)
    if not solution.success:
        raise RuntimeError(f"solve_ivp failed: {solution.message}")
    record(solution, t, t_stop)

    t_peak, i_peak = max(peaks, key=lambda pair: pair[1])
    return {"t_release": t_release, "i_release": i_release, "t_cross": t_cross,
            "i_cross": i_cross, "t_peak": t_peak, "i_peak": i_peak}
