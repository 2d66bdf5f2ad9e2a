import math
import shutil
import subprocess

FONT = "DejaVu-Sans"
COLOURS = ["#1f77b4", "#d62728", "#2ca02c", "#ff7f0e", "#9467bd", "#8c564b", "#17becf", "#7f7f7f"]


class ChartError(Exception):
    pass


def nice_ticks(low, high, count=5):
    """Round tick values that cover [low, high], about count of them."""
    if not (math.isfinite(low) and math.isfinite(high)) or high <= low:
        raise ChartError(f"axis range {low} to {high} is empty")
    raw = (high - low) / count
    power = 10 ** math.floor(math.log10(raw))
    step = next(factor * power for factor in (1, 2, 2.5, 5, 10) if factor * power >= raw)
    first = math.ceil(low / step - 1e-9)
    ticks = []
    value = first * step
    while value <= high + step * 1e-9:
        ticks.append(round(value, 12))
        value += step
    return ticks


def tick_label(value):
    return f"{value:g}" if abs(value) >= 1e-9 else "0"


def quoted(text):
    return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'


class Axes:
    def __init__(self, left, top, width, height):
        self.box = (left, top, width, height)
        self.items = []
        self.legend_items = []
        self.x_range = self.y_range = None
        self.x_ticks = self.y_ticks = None
        self.x_title = self.y_title = self.title = ""
        self.legend_place = "upper right"

    # DATA
    def line(self, xs, ys, colour, label=None, width=1.6, dash=None):
        self.items.append(("line", list(map(float, xs)), list(map(float, ys)), colour, (width, dash)))
        if label:
            self.legend_items.append(("line", label, colour, dash))

    def points(self, xs, ys, colour, label=None, radius=2.5):
        self.items.append(("points", list(map(float, xs)), list(map(float, ys)), colour, radius))
        if label:
            self.legend_items.append(("point", label, colour, None))

    def bar(self, x, bottom, height, width, colour, label=None):
        self.items.append(("rect", [x - width / 2, x + width / 2], [bottom, bottom + height], colour, None))
        if label:
            self.legend_items.append(("box", label, colour, None))

    def rectangle(self, x0, x1, y0, y1, colour, label=None):
        self.items.append(("frame", [x0, x1], [y0, y1], colour, None))
        if label:
            self.legend_items.append(("line", label, colour, None))

    def hline(self, y, colour, label=None, dash=(5, 3)):
        self.items.append(("hline", [], [y], colour, dash))
        if label:
            self.legend_items.append(("line", label, colour, dash))

    def vline(self, x, colour, dash=(3, 3)):
        self.items.append(("vline", [x], [], colour, dash))

    def text(self, x, y, words, colour="#000000", anchor="start", size=11):
        self.items.append(("text", [x], [y], colour, (words, anchor, size)))

    # AXES
    def data_range(self, index):
        values = []
        for kind, xs, ys, *_ in self.items:
            if kind == "text":
                continue
            values += (xs, ys)[index]
        values = [value for value in values if math.isfinite(value)]
        if not values:
            raise ChartError("nothing to draw on this axis")
        low, high = min(values), max(values)
        if high == low:
            low, high = low - 1, high + 1
        margin = 0.05 * (high - low)
        return low - margin, high + margin

    def limits(self):
        x_range = self.x_range or self.data_range(0)
        y_range = self.y_range or self.data_range(1)
        return x_range, y_range

    def to_pixels(self, x, y):
        (x0, x1), (y0, y1) = self.limits()
        left, top, width, height = self.box
        return left + (x - x0) / (x1 - x0) * width, top + height - (y - y0) / (y1 - y0) * height

    def draw(self):
        (x0, x1), (y0, y1) = self.limits()
        left, top, width, height = self.box
        out = ["push graphic-context"]
        for kind, xs, ys, colour, style in self.items:
            out += self.draw_item(kind, xs, ys, colour, style)

        # frame and ticks
        out += ["fill none", "stroke '#000000'", "stroke-width 1", "stroke-dasharray none",
                f"rectangle {left},{top} {left + width},{top + height}"]
        x_ticks = self.x_ticks or [(value, tick_label(value)) for value in nice_ticks(x0, x1)]
        y_ticks = self.y_ticks or [(value, tick_label(value)) for value in nice_ticks(y0, y1)]
        for value, words in x_ticks:
            x, _ = self.to_pixels(value, y0)
            if left - 0.5 <= x <= left + width + 0.5:
                out += ["stroke '#000000'", f"line {x:.1f},{top + height} {x:.1f},{top + height + 4}",
                        *self.words(x, top + height + 17, words, "middle", 11)]
        for value, words in y_ticks:
            _, y = self.to_pixels(x0, value)
            if top - 0.5 <= y <= top + height + 0.5:
                out += ["stroke '#000000'", f"line {left - 4},{y:.1f} {left},{y:.1f}",
                        *self.words(left - 7, y + 4, words, "end", 11)]
        out += self.words(left + width / 2, top + height + 34, self.x_title, "middle", 12)
        if self.y_title:
            out += ["push graphic-context", f"translate {left - 44},{top + height / 2}", "rotate -90",
                    *self.words(0, 0, self.y_title, "middle", 12), "pop graphic-context"]
        out += self.words(left + width / 2, top - 7, self.title, "middle", 12)
        out += self.draw_legend()
        out += ["pop graphic-context"]
        return out

    def draw_item(self, kind, xs, ys, colour, style):
        (x0, x1), (y0, y1) = self.limits()
        if kind == "line":
            # ImageMagick's clip paths break its polylines, so a line is cut to the axes here.
            kept = [(x, min(max(y, y0), y1)) for x, y in zip(xs, ys) if x0 <= x <= x1]
            pixels = " ".join(f"{px:.1f},{py:.1f}" for px, py in (self.to_pixels(x, y) for x, y in kept))
            if len(kept) < 2:
                return []
            width, dash = style
            return ["fill none", f"stroke '{colour}'", f"stroke-width {width}", self.dash(dash),
                    f"polyline {pixels}"]
        if kind == "points":
            out = [f"fill '{colour}'", "stroke none"]
            for x, y in zip(xs, ys):
                px, py = self.to_pixels(x, y)
                out.append(f"circle {px:.1f},{py:.1f} {px + style:.1f},{py:.1f}")
            return out
        if kind in ("rect", "frame"):
            (px0, py0), (px1, py1) = self.to_pixels(xs[0], ys[1]), self.to_pixels(xs[1], ys[0])
            fill = f"fill '{colour}'" if kind == "rect" else "fill none"
            return [fill, "stroke '#000000'" if kind == "rect" else f"stroke '{colour}'", "stroke-width 1.2",
                    "stroke-dasharray none", f"rectangle {px0:.1f},{py0:.1f} {px1:.1f},{py1:.1f}"]
        if kind == "hline":
            (px0, py), (px1, _) = self.to_pixels(x0, ys[0]), self.to_pixels(x1, ys[0])
            return ["fill none", f"stroke '{colour}'", "stroke-width 1.4", self.dash(style),
                    f"line {px0:.1f},{py:.1f} {px1:.1f},{py:.1f}"]
        if kind == "vline":
            (px, py0), (_, py1) = self.to_pixels(xs[0], y0), self.to_pixels(xs[0], y1)
            return ["fill none", f"stroke '{colour}'", "stroke-width 1", self.dash(style),
                    f"line {px:.1f},{py0:.1f} {px:.1f},{py1:.1f}"]
        words, anchor, size = style
        px, py = self.to_pixels(xs[0], ys[0])
        return self.words(px, py, words, anchor, size, colour)

    def draw_legend(self):
        if not self.legend_items:
            return []
        left, top, width, height = self.box
        rows = len(self.legend_items)
        text_width = max(len(words) for _, words, _, _ in self.legend_items) * 6.6
        box_width, box_height = text_width + 34, rows * 16 + 6
        x = left + width - box_width - 6 if "right" in self.legend_place else left + 6
        y = top + 6 if "upper" in self.legend_place else top + height - box_height - 6
        if self.legend_place == "outside":
            x, y = left + width + 12, top
        out = ["fill '#ffffffe0'", "stroke '#bbbbbb'", "stroke-width 1", "stroke-dasharray none",
               f"rectangle {x:.1f},{y:.1f} {x + box_width:.1f},{y + box_height:.1f}"]
        for row, (kind, words, colour, dash) in enumerate(self.legend_items):
            middle = y + 11 + row * 16
            if kind == "line":
                out += ["fill none", f"stroke '{colour}'", "stroke-width 2", self.dash(dash),
                        f"line {x + 5:.1f},{middle:.1f} {x + 25:.1f},{middle:.1f}", "stroke-dasharray none"]
            elif kind == "point":
                out += [f"fill '{colour}'", "stroke none", f"circle {x + 15:.1f},{middle:.1f} {x + 18:.1f},{middle:.1f}"]
            else:
                out += [f"fill '{colour}'", "stroke '#000000'", "stroke-width 1",
                        f"rectangle {x + 8:.1f},{middle - 5:.1f} {x + 22:.1f},{middle + 5:.1f}"]
            out += self.words(x + 30, middle + 4, words, "start", 11)
        return out

    @staticmethod
    def dash(pattern):
        return "stroke-dasharray none" if not pattern else "stroke-dasharray " + " ".join(map(str, pattern))

    @staticmethod
    def words(x, y, text, anchor, size, colour="#000000"):
        if not text:
            return []
        return [f"fill '{colour}'", "stroke none", f"font {FONT}", f"font-size {size}", f"text-anchor {anchor}",
                f"text {x:.1f},{y:.1f} {quoted(text)}"]


class Figure:
    def __init__(self, width, height):
        self.width, self.height = width, height
        self.panels = []
        self.notes = []

    def axes(self, left, top, width, height):
        panel = Axes(left, top, width, height)
        self.panels.append(panel)
        return panel

    def note(self, x, y, text, size=12, anchor="start"):
        self.notes.append(Axes.words(x, y, text, anchor, size))

    def vector(self):
        out = [f"viewbox 0 0 {self.width} {self.height}", "fill '#ffffff'", "stroke none",
               f"rectangle 0,0 {self.width},{self.height}"]
        for panel in self.panels:
            out += panel.draw()
        for lines in self.notes:
            out += lines
        return "\n".join(out) + "\n"

    def save(self, path):
        program = shutil.which("magick")
        if program is None:
            raise ChartError("ImageMagick's magick command is not on PATH, and the charts are drawn with it")
        done = subprocess.run([program, "-size", f"{self.width}x{self.height}", "mvg:-", "-colors", "96",
                               f"PNG8:{path}"], input=self.vector(), capture_output=True, text=True)
        if done.returncode:
            raise ChartError(f"magick could not draw {path}: {done.stderr.strip()[:300]}")
