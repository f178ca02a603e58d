from ..files import write_atomically

COLOURS = {"tt": "#1f6fb4", "ss_cold": "#2e8b3a", "ff_hot": "#c0392b"}
PANEL_W, PANEL_H, MARGIN = 360, 220, 48
PHASES = ("PH_SNC", "PH_A1", "PH_A2")


def _panel(x0, y0, title, x_label, y_label, series, y_range=None):
    """One plot panel as SVG elements; series is [(colour, xs, ys)]."""
    xs = [value for _, values, _ in series for value in values]
    ys = [value for _, _, values in series for value in values]
    x_low, x_high = min(xs), max(xs)
    y_low, y_high = y_range or (min(ys), max(ys))
    if y_high == y_low:
        y_high = y_low + 1.0

    def point(x, y):
        px = x0 + MARGIN + (x - x_low) / (x_high - x_low or 1.0) * (PANEL_W - MARGIN - 10)
        py = y0 + PANEL_H - MARGIN + (y - y_low) / (y_high - y_low) * -(PANEL_H - MARGIN - 24)
        return f"{px:.1f},{py:.1f}"

    parts = [f'<rect x="{x0 + MARGIN}" y="{y0 + 24}" width="{PANEL_W - MARGIN - 10}" '
             f'height="{PANEL_H - MARGIN - 24}" fill="none" stroke="#888"/>',
             f'<text x="{x0 + PANEL_W / 2}" y="{y0 + 16}" text-anchor="middle" font-size="13">{title}</text>',
             f'<text x="{x0 + PANEL_W / 2}" y="{y0 + PANEL_H - 8}" text-anchor="middle" font-size="11">{x_label}</text>',
             f'<text x="{x0 + 12}" y="{y0 + PANEL_H / 2}" font-size="11" '
             f'transform="rotate(-90 {x0 + 12} {y0 + PANEL_H / 2})" text-anchor="middle">{y_label}</text>']
    for value, anchor in ((y_low, PANEL_H - MARGIN), (y_high, 24)):
        parts.append(f'<text x="{x0 + MARGIN - 4}" y="{y0 + anchor + 4}" text-anchor="end" font-size="10">'
                     f'{value + 0.0:.3g}</text>')
    for value, offset in ((x_low, MARGIN), (x_high, PANEL_W - 10)):
        parts.append(f'<text x="{x0 + offset}" y="{y0 + PANEL_H - MARGIN + 14}" text-anchor="middle" '
                     f'font-size="10">{value:.3g}</text>')
    for colour, values_x, values_y in series:
        path = " L ".join(point(x, y) for x, y in zip(values_x, values_y))
        parts.append(f'<path d="M {path}" fill="none" stroke="{colour}" stroke-width="1.5"/>')
    return parts


def write_svg(result, path):
    """Reservoir voltage and gain along each amplification phase, every corner in its colour."""
    corners = list(result.corners)
    parts = []
    for column, phase in enumerate(PHASES):
        x0 = column * PANEL_W
        reservoir, gain = [], []
        for corner in corners:
            trace = result.traces[corner, phase]
            time_ns = [value * 1e9 for value in trace.time]
            reservoir.append((COLOURS.get(corner, "#555"), time_ns, list(trace.reservoir)))
            gain.append((COLOURS.get(corner, "#555"), time_ns, [abs(value) for value in trace.output]))
        parts += _panel(x0, 0, f"{phase}: reservoir", "time (ns)", "V_RES (V)", reservoir)
        parts += _panel(x0, PANEL_H, f"{phase}: gain so far", "time (ns)", "|A|", gain)
    legend_y = 2 * PANEL_H + 16
    for index, corner in enumerate(corners):
        x = MARGIN + index * 110
        parts.append(f'<line x1="{x}" y1="{legend_y}" x2="{x + 20}" y2="{legend_y}" '
                     f'stroke="{COLOURS.get(corner, "#555")}" stroke-width="2"/>')
        parts.append(f'<text x="{x + 26}" y="{legend_y + 4}" font-size="11">{corner}</text>')
    width, height = len(PHASES) * PANEL_W, 2 * PANEL_H + 30
    text = (f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
            f'font-family="sans-serif">\n<rect width="100%" height="100%" fill="white"/>\n'
            + "\n".join(parts) + "\n</svg>\n")
    return write_atomically(path, lambda temporary: temporary.write_text(text))
