import numpy

VDD = 1.8
EDGE = 100e-12                      # clk rise and fall
HIGH = 5e-9                         # clk high time
SETTLE = 6e-9                       # from a sampling edge to the new d


def converter_record(path, vin_times, vin_values, edges, words, stop, levels_at=None):
    """Record of a converter clocked at the given rising edges, as the ramp and clocked benches
    write it: d takes words[n] SETTLE after edge n, and levels_at maps (n, bit) to the level of
    d(bit) from then on in place of its own."""
    levels_at = levels_at or {}
    edges = numpy.asarray(edges)
    corners = []
    for edge in edges:
        corners += [edge - EDGE / 2, edge + EDGE / 2, edge + HIGH - EDGE / 2,
                    edge + HIGH + EDGE / 2]
    clk_times = [0.0] + corners + [stop]
    clk_values = [0.0] + [0.0, VDD, VDD, 0.0] * len(edges) + [0.0]
    changes = edges + SETTLE
    grid = numpy.unique(numpy.round(numpy.concatenate([
        numpy.arange(0, stop, 1e-9), vin_times, clk_times, changes - 5e-12, changes + 5e-12,
        [stop]]), 14))
    grid = grid[grid <= stop]

    columns = {"time": grid, "v(vdd)": numpy.full_like(grid, VDD),
               "v(vin)": numpy.interp(grid, vin_times, vin_values),
               "v(clk)": numpy.interp(grid, clk_times, clk_values)}
    for j in range(4):
        wave = numpy.zeros_like(grid)
        for n, word in enumerate(words):
            wave[grid > changes[n]] = levels_at.get((n, j), (word >> j & 1) * VDD)
        columns[f"v(d{j})"] = wave
    path.parent.mkdir(parents=True, exist_ok=True)
    names = list(columns)
    numpy.savetxt(path, numpy.column_stack([columns[name] for name in names]), fmt="% .10e",
                  header=" ".join(names), comments="")
