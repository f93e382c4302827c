import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402

SIZE = (8, 5)
DPI = 100


def new(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE, sharex=True, squeeze=False)
    return figure, axes[:, 0]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")
