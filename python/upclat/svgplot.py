# SVG line charts

from dataclasses import dataclass, field
from xml.sax.saxutils import escape

COLOURS = ("#1f4e79", "#b03a2e", "#1e8449", "#7d3c98", "#b9770e", "#111111", "#17a2b8")
GUIDE = "#888"
NOTE = "#555"


@dataclass
class Line:
    name: str
    points: list
    markers: bool = True


@dataclass
class Guide:
    axis: str                     # "x" for a vertical line, "y" for a horizontal one
    value: float
    label: str = ""


@dataclass
class Panel:
    """One plot area with its axes, in pixels from the picture's top left corner."""
    left: int
    top: int
    width: int
    height: int
    x_range: tuple
    y_range: tuple
    x_ticks: list                 # (value, text)
    y_ticks: list
    x_label: str = ""
    y_label: str = ""
    lines: list = field(default_factory=list)
    guides: list = field(default_factory=list)

    def x(self, value):
        low, high = self.x_range
        return self.left + (value - low) / (high - low) * self.width

    def y(self, value):
        low, high = self.y_range
        return self.top + (high - value) / (high - low) * self.height


def panel_parts(panel, caption="", caption_at=None):
    """The elements of one panel: frame, ticks, guides, axis labels, the caption if given, then the lines and a
    legend to the right of the frame."""
    left, top, width, height = panel.left, panel.top, panel.width, panel.height
    bottom = top + height
    parts = [f'<rect x="{left}" y="{top}" width="{width}" height="{height}" fill="none" stroke="#000"/>']
    for value, text in panel.x_ticks:
        parts.append(f'<line x1="{panel.x(value):.1f}" y1="{bottom}" x2="{panel.x(value):.1f}" y2="{bottom + 4}" stroke="#000"/>')
        parts.append(f'<text x="{panel.x(value):.1f}" y="{bottom + 16}" text-anchor="middle">{text}</text>')
    for value, text in panel.y_ticks:
        parts.append(f'<line x1="{left - 4}" y1="{panel.y(value):.1f}" x2="{left}" y2="{panel.y(value):.1f}" stroke="#000"/>')
        parts.append(f'<text x="{left - 7}" y="{panel.y(value) + 4:.1f}" text-anchor="end">{text}</text>')

    # Draw every guide line before any guide label, so that no line crosses a label
    for guide in panel.guides:
        if guide.axis == "x":
            parts.append(f'<line x1="{panel.x(guide.value):.1f}" y1="{top}" x2="{panel.x(guide.value):.1f}" y2="{bottom}" '
                         f'stroke="{GUIDE}" stroke-dasharray="4 3"/>')
        else:
            parts.append(f'<line x1="{left}" y1="{panel.y(guide.value):.1f}" x2="{left + width}" y2="{panel.y(guide.value):.1f}" '
                         f'stroke="{GUIDE}" stroke-dasharray="4 3"/>')
    for guide in panel.guides:
        if not guide.label:
            continue
        if guide.axis == "x":
            parts.append(f'<text x="{panel.x(guide.value) + 3:.1f}" y="{top + 12}" fill="{NOTE}">{escape(guide.label)}</text>')
        else:
            parts.append(f'<text x="{left + width - 3}" y="{panel.y(guide.value) - 4:.1f}" text-anchor="end" '
                         f'fill="{NOTE}">{escape(guide.label)}</text>')

    if panel.x_label:
        parts.append(f'<text x="{left + width / 2}" y="{bottom + 38}" text-anchor="middle">{escape(panel.x_label)}</text>')
    if panel.y_label:
        parts.append(f'<text x="16" y="{top + height / 2}" text-anchor="middle" transform="rotate(-90 16 {top + height / 2})">'
                     f'{escape(panel.y_label)}</text>')
    if caption:
        parts.append(f'<text x="{left}" y="{caption_at}" fill="{NOTE}">{escape(caption)}</text>')

    for index, line in enumerate(panel.lines):
        colour = COLOURS[index % len(COLOURS)]
        if len(line.points) > 1:
            path = " ".join(f"{panel.x(a):.1f},{panel.y(b):.1f}" for a, b in line.points)
            parts.append(f'<polyline points="{path}" fill="none" stroke="{colour}" stroke-width="1.5"/>')
        if line.markers:
            parts += [f'<circle cx="{panel.x(a):.1f}" cy="{panel.y(b):.1f}" r="3" fill="{colour}"/>' for a, b in line.points]
        legend_y = top + 14 + 16 * index
        parts.append(f'<line x1="{left + width + 12}" y1="{legend_y - 4}" x2="{left + width + 30}" y2="{legend_y - 4}" '
                     f'stroke="{colour}" stroke-width="2"/>')
        if line.markers:
            parts.append(f'<circle cx="{left + width + 21}" cy="{legend_y - 4}" r="3" fill="{colour}"/>')
        parts.append(f'<text x="{left + width + 34}" y="{legend_y}">{escape(line.name)}</text>')
    return parts


def chart(panels, width, height, generator, caption="", run=""):
    """A whole SVG picture of the panels. Its first line is a comment that names the generator, and the run that
    gave the data goes into its description. The caption runs along the bottom edge."""
    parts = [f"<!-- written by {generator} -->",
             f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" font-family="sans-serif" font-size="11">',
             *([f"<desc>run: {escape(run)}</desc>"] if run else [])]
    for index, panel in enumerate(panels):
        parts += panel_parts(panel, caption if index == 0 else "", height - 6)
    parts.append("</svg>")
    return "\n".join(parts) + "\n"
