import numpy as np


def settle_waveform(path, tau, columns=("r1p", "r1n"), swing=0.3, start=200e-9, n_phases=6,
                    phase=43.75e-9, gap=6.25e-9, pitch=0.25e-9):
    """A wrdata file of an output that settles with time constant tau after each cp1 or cp2 rise."""
    time = np.arange(0, start + n_phases * (phase + gap), pitch)
    into = (time - start) % (phase + gap)
    index = np.floor((time - start) / (phase + gap)).astype(int)
    live = time >= start
    high = live & (into < phase)
    targets = swing * (-1.0) ** np.arange(n_phases + 1)
    previous = np.where(index > 0, targets[np.clip(index - 1, 0, None)], 0.0)
    target = targets[np.clip(index, 0, None)]
    v = np.where(live, np.where(high, target + (previous - target) * np.exp(-into / tau), target), 0.0)
    odd = index % 2 == 1
    table = {"time": time, "clr": np.where(live, 0.0, 1.2), "cp1": np.where(high & ~odd, 1.2, 0.0),
             "cp2": np.where(high & odd, 1.2, 0.0), columns[0]: 0.6 + v / 2, columns[1]: 0.6 - v / 2}
    with open(path, "w") as handle:
        handle.write(" ".join(table) + "\n")
        for row in np.column_stack(list(table.values())):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
