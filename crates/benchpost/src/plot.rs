//! An SVG figure of the backfeed currents of one cell against the rail voltage, from the collected CSV.

use crate::backfeed::DIRECTIONS;
use crate::collect::HEADER;
use crate::format::significant;

pub const DEFAULT_CELL: &str = "ipso_ebufn_fs_4";
pub const PANELS: [(&str, &str); 3] = [("held", "TE_B held high"), ("dead", "TE_B and A at the rail"), ("enabled", "TE_B at 0 V, A at the rail")];

/// The current axis never reaches below this, in nA.
pub const FLOOR_NA: f64 = 1e-3;

const COLOURS: [&str; 6] = ["#1f77b4", "#d62728", "#2ca02c", "#ff7f0e", "#9467bd", "#8c564b"];

// page geometry
const WIDTH: f64 = 1340.0;
const HEIGHT: f64 = 450.0;
const TOP: f64 = 40.0;
const PLOT_WIDTH: f64 = 340.0;
const PLOT_HEIGHT: f64 = 290.0;
const LEFTS: [f64; 3] = [80.0, 520.0, 960.0];
const LINE_STEP: f64 = 22.0;
const CURRENTS: [(&str, &str); 2] = [("pin", "current into the bus pin"), ("rail", "current into the rail")];
const RAIL_DASH: &str = " stroke-dasharray=\"6 4\"";

// The sweep down is drawn wide and pale under the sweep up, so a curve without hysteresis shows as one line with a halo.
const DOWN_STYLE: &str = " stroke-width=\"5\" stroke-opacity=\"0.3\"";
const UP_STYLE: &str = " stroke-width=\"1.5\"";

/// One corner and temperature to draw, as `corner:temp` on the command line.
#[derive(Clone, Debug, PartialEq)]
pub struct At {
    pub corner: String,
    pub temp: String,
    pub value: f64,
}

pub fn parse_at(text: &str) -> Result<At, String> {
    let bad = || format!("--at {text} is not CORNER:TEMP");
    let (corner, temp) = text.split_once(':').ok_or_else(bad)?;
    let value: f64 = temp.parse().map_err(|_| bad())?;
    if corner.is_empty() || !value.is_finite() {
        return Err(bad());
    }
    Ok(At { corner: corner.to_string(), temp: temp.to_string(), value })
}

struct Row<'a> {
    corner: &'a str,
    temp: f64,
    state: &'a str,
    direction: &'a str,
    cell: &'a str,
    rail_v: f64,
    pin: f64,
    rail: f64,
}

fn read_rows<'a>(csv: &'a str, source: &str) -> Result<Vec<Row<'a>>, String> {
    let fail = |what: String| format!("{source}: {what}");
    let mut lines = csv.lines().enumerate().filter(|(_, l)| !l.starts_with('#'));
    match lines.next() {
        Some((_, header)) if header == HEADER => {}
        Some((i, header)) => return Err(fail(format!("line {}: header \"{header}\" where \"{HEADER}\" was expected", i + 1))),
        None => return Err(fail("empty file".into())),
    }
    let mut rows = Vec::new();
    for (i, line) in lines {
        let fields: Vec<&str> = line.split(',').collect();
        if fields.len() != 8 {
            return Err(fail(format!("line {}: {} fields where the header names 8", i + 1, fields.len())));
        }
        let number = |k: usize| -> Result<f64, String> {
            match fields[k].parse::<f64>() {
                Ok(v) if v.is_finite() => Ok(v),
                _ => Err(fail(format!("line {}: unparsed number \"{}\"", i + 1, fields[k]))),
            }
        };
        rows.push(Row {
            corner: fields[0],
            temp: number(1)?,
            state: fields[2],
            direction: fields[3],
            cell: fields[4],
            rail_v: number(5)?,
            pin: number(6)?,
            rail: number(7)?,
        });
    }
    Ok(rows)
}

fn escape(text: &str) -> String {
    text.replace('&', "&amp;").replace('<', "&lt;").replace('>', "&gt;").replace('"', "&quot;")
}

fn num(x: f64) -> String {
    let text = format!("{x:.2}");
    if text == "-0.00" {
        "0.00".into()
    } else {
        text
    }
}

// Parsed rather than computed, so that 1e-3 is the very same double as the literal.
fn decade(e: i32) -> f64 {
    format!("1e{e}").parse().unwrap()
}

fn decade_below(x: f64) -> i32 {
    let mut e = x.log10().floor() as i32;
    while decade(e) > x {
        e -= 1;
    }
    while decade(e + 1) <= x {
        e += 1;
    }
    e
}

fn decade_above(x: f64) -> i32 {
    let mut e = x.log10().ceil() as i32;
    while decade(e) < x {
        e += 1;
    }
    while decade(e - 1) >= x {
        e -= 1;
    }
    e
}

/// A step of 1, 2, 2.5 or 5 times a power of ten that cuts `span` into six parts or fewer.
fn tick_step(span: f64) -> f64 {
    let raw = span / 6.0;
    let power = decade(decade_below(raw));
    [1.0, 2.0, 2.5, 5.0, 10.0].iter().map(|m| m * power).find(|s| *s >= raw * (1.0 - 1e-9)).unwrap()
}

/// The axes of a panel: rail voltage from 0 to `x_end`, current in whole decades.
#[derive(Clone, Copy)]
pub struct Axes {
    pub x_end: f64,
    pub low_decade: i32,
    pub high_decade: i32,
}

impl Axes {
    /// From the greatest rail voltage and the currents in nA; None without a positive current.
    pub fn fit(x_end: f64, currents: impl IntoIterator<Item = f64>) -> Option<Axes> {
        let positive: Vec<f64> = currents.into_iter().filter(|c| *c > 0.0).collect();
        let least = positive.iter().copied().reduce(f64::min)?;
        let most = positive.iter().copied().reduce(f64::max)?;
        let low_decade = decade_below(least.max(FLOOR_NA));
        let high_decade = decade_above(most).max(low_decade + 1);
        Some(Axes { x_end, low_decade, high_decade })
    }

    fn x(&self, left: f64, volts: f64) -> f64 {
        left + PLOT_WIDTH * volts / self.x_end
    }

    fn y(&self, na: f64) -> f64 {
        let span = (self.high_decade - self.low_decade) as f64;
        TOP + PLOT_HEIGHT * (self.high_decade as f64 - na.log10()) / span
    }
}

/// Path data through the positive points; a point at or below zero lifts the pen.
/// Points below the axis stay in and run off the panel, where the clip path cuts them.
fn path_data(axes: &Axes, left: f64, points: &[(f64, f64)]) -> String {
    let mut parts = Vec::new();
    let mut pen_down = false;
    for &(volts, na) in points {
        if na <= 0.0 {
            pen_down = false;
            continue;
        }
        let command = if pen_down { 'L' } else { 'M' };
        parts.push(format!("{command}{} {}", num(axes.x(left, volts)), num(axes.y(na))));
        pen_down = true;
    }
    parts.join(" ")
}

/// What the log axis leaves out of one curve: the count of points at or below 0 nA, their rail
/// voltages as runs of neighbouring points, and the lowest current. None when every point is drawn.
fn not_drawn(points: &[(f64, f64)]) -> Option<String> {
    let left_out: Vec<usize> = (0..points.len()).filter(|&k| points[k].1 <= 0.0).collect();
    let lowest = left_out.iter().map(|&k| points[k].1).reduce(f64::min)?;

    let mut runs: Vec<(usize, usize)> = Vec::new();
    for &k in &left_out {
        match runs.last_mut() {
            Some(run) if run.1 + 1 == k => run.1 = k,
            _ => runs.push((k, k)),
        }
    }
    let mut spans: Vec<String> = runs
        .iter()
        .map(|&(first, last)| {
            if first == last {
                format!("{} V", significant(points[first].0, 4))
            } else {
                format!("{} to {} V", significant(points[first].0, 4), significant(points[last].0, 4))
            }
        })
        .collect();
    let last_span = spans.pop().unwrap();
    let spans = if spans.is_empty() { last_span } else { format!("{} and {last_span}", spans.join(", ")) };

    let count = match left_out.len() {
        1 => "1 point".to_string(),
        n => format!("{n} points"),
    };
    Some(format!("at or below 0 nA at {count}, not drawn (rail voltage {spans}, lowest {} nA)", significant(lowest, 4)))
}

fn panel(out: &mut String, axes: &Axes, left: f64, state: &str, title: &str) {
    let bottom = TOP + PLOT_HEIGHT;
    let right = left + PLOT_WIDTH;
    out.push_str(&format!("<g id=\"panel-{state}\">\n"));
    out.push_str(&format!(
        "<text x=\"{}\" y=\"{}\" text-anchor=\"middle\" font-size=\"14\">{}</text>\n",
        num(left + PLOT_WIDTH / 2.0),
        num(TOP - 12.0),
        escape(title)
    ));

    // decades and minor ticks
    for e in axes.low_decade..=axes.high_decade {
        let y = axes.y(decade(e));
        if e > axes.low_decade && e < axes.high_decade {
            out.push_str(&format!("<line x1=\"{}\" y1=\"{y}\" x2=\"{}\" y2=\"{y}\" stroke=\"#dddddd\"/>\n", num(left), num(right), y = num(y)));
        }
        out.push_str(&format!("<line x1=\"{}\" y1=\"{y}\" x2=\"{}\" y2=\"{y}\" stroke=\"black\"/>\n", num(left - 6.0), num(left), y = num(y)));
        out.push_str(&format!(
            "<text x=\"{}\" y=\"{}\" text-anchor=\"end\">10<tspan dy=\"-5\" font-size=\"9\">{e}</tspan></text>\n",
            num(left - 9.0),
            num(y + 4.0)
        ));
        if e < axes.high_decade {
            for m in 2..10 {
                let y = axes.y(m as f64 * decade(e));
                out.push_str(&format!(
                    "<line x1=\"{}\" y1=\"{y}\" x2=\"{}\" y2=\"{y}\" stroke=\"black\"/>\n",
                    num(left - 3.0),
                    num(left),
                    y = num(y)
                ));
            }
        }
    }

    // voltage ticks
    let step = tick_step(axes.x_end);
    let mut k = 0;
    while k as f64 * step <= axes.x_end * (1.0 + 1e-9) {
        let volts = k as f64 * step;
        let x = num(axes.x(left, volts));
        if k > 0 {
            out.push_str(&format!("<line x1=\"{x}\" y1=\"{}\" x2=\"{x}\" y2=\"{}\" stroke=\"#dddddd\"/>\n", num(TOP), num(bottom)));
        }
        out.push_str(&format!("<line x1=\"{x}\" y1=\"{}\" x2=\"{x}\" y2=\"{}\" stroke=\"black\"/>\n", num(bottom), num(bottom + 6.0)));
        out.push_str(&format!("<text x=\"{x}\" y=\"{}\" text-anchor=\"middle\">{}</text>\n", num(bottom + 20.0), significant(volts, 4)));
        k += 1;
    }

    // frame and axis names
    out.push_str(&format!(
        "<rect x=\"{}\" y=\"{}\" width=\"{}\" height=\"{}\" fill=\"none\" stroke=\"black\"/>\n",
        num(left),
        num(TOP),
        num(PLOT_WIDTH),
        num(PLOT_HEIGHT)
    ));
    out.push_str(&format!(
        "<text x=\"{}\" y=\"{}\" text-anchor=\"middle\">rail voltage (V)</text>\n",
        num(left + PLOT_WIDTH / 2.0),
        num(bottom + 40.0)
    ));
    out.push_str(&format!(
        "<text transform=\"translate({} {}) rotate(-90)\" text-anchor=\"middle\">current (nA)</text>\n",
        num(left - 50.0),
        num(TOP + PLOT_HEIGHT / 2.0)
    ));
}

/// The SVG text for `cell` at every `ats` point; `source` names the CSV in the header comment and in errors.
pub fn plot(csv: &str, source: &str, ats: &[At], cell: &str) -> Result<String, String> {
    if ats.is_empty() {
        return Err("no --at point given".into());
    }
    if ats.len() > COLOURS.len() {
        return Err(format!("{} --at points, {} at most", ats.len(), COLOURS.len()));
    }
    for (k, at) in ats.iter().enumerate() {
        if ats[..k].iter().any(|a| a.corner == at.corner && a.value == at.value) {
            return Err(format!("--at {}:{} given twice", at.corner, at.temp));
        }
    }

    // curves as (rail voltage, pin nA, rail nA), per point, panel and direction
    let rows = read_rows(csv, source)?;
    if !rows.iter().any(|r| r.cell == cell) {
        return Err(format!("{source}: no cell {cell}"));
    }
    let mut curves = Vec::new();
    for at in ats {
        if !rows.iter().any(|r| r.corner == at.corner && r.temp == at.value) {
            return Err(format!("{source}: no rows at {} {} °C", at.corner, at.temp));
        }
        let mut per_panel = Vec::new();
        for (state, _) in PANELS {
            let mut per_direction = Vec::new();
            for direction in DIRECTIONS {
                let points: Vec<(f64, f64, f64)> = rows
                    .iter()
                    .filter(|r| r.corner == at.corner && r.temp == at.value && r.cell == cell && r.state == state && r.direction == direction)
                    .map(|r| (r.rail_v, r.pin, r.rail))
                    .collect();
                let needed = direction == "up" || state == "held";
                if points.is_empty() && needed {
                    return Err(format!("{source}: no {state} rows of {cell} swept {direction} at {} {} °C", at.corner, at.temp));
                }
                if !points.is_empty() {
                    per_direction.push((direction, points));
                }
            }
            per_panel.push(per_direction);
        }
        curves.push(per_panel);
    }

    // current axis shared, rail axis per panel (the dead-core sweep stops at 0.4 V)
    let mut x_ends = Vec::new();
    for p in 0..PANELS.len() {
        let x_end = curves.iter().flat_map(|c| &c[p]).flat_map(|d| &d.1).map(|q| q.0).fold(f64::NEG_INFINITY, f64::max);
        if x_end <= 0.0 {
            return Err(format!("{source}: the rail voltage of {cell} never rises above 0 V in the {} sweep", PANELS[p].0));
        }
        x_ends.push(x_end);
    }
    let all = curves.iter().flatten().flatten().flat_map(|d| &d.1);
    let axes = Axes::fit(x_ends[0], all.flat_map(|p| [p.1, p.2])).ok_or(format!("{source}: no positive current of {cell} to plot"))?;

    // A log axis cannot show a current at or below zero. Such points leave a gap in the curve, and a line under the legend names them.
    let mut notes = Vec::new();
    for (p, (_, title)) in PANELS.iter().enumerate() {
        for (k, at) in ats.iter().enumerate() {
            for (direction, points) in &curves[k][p] {
                for (what, name) in CURRENTS {
                    let points: Vec<(f64, f64)> = points.iter().map(|q| (q.0, if what == "pin" { q.1 } else { q.2 })).collect();
                    if let Some(text) = not_drawn(&points) {
                        notes.push((k, what, *direction, format!("{}, {} °C, {title}, sweep {direction}: {name} {text}", at.corner, at.temp)));
                    }
                }
            }
        }
    }
    let height = HEIGHT + LINE_STEP * notes.len() as f64;

    // An XML comment may not hold a double hyphen.
    let mut named = source.to_string();
    while named.contains("--") {
        named = named.replace("--", "- -");
    }
    let mut out = format!("<!-- generated by benchpost plot from {named}; do not edit -->\n");
    out.push_str(&format!(
        "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"{w}\" height=\"{h}\" viewBox=\"0 0 {w} {h}\" font-family=\"sans-serif\" font-size=\"12\">\n",
        w = WIDTH,
        h = height
    ));
    out.push_str(&format!("<rect width=\"{WIDTH}\" height=\"{height}\" fill=\"white\"/>\n<defs>\n"));
    for ((state, _), left) in PANELS.iter().zip(LEFTS) {
        out.push_str(&format!(
            "<clipPath id=\"clip-{state}\"><rect x=\"{}\" y=\"{}\" width=\"{}\" height=\"{}\"/></clipPath>\n",
            num(left),
            num(TOP),
            num(PLOT_WIDTH),
            num(PLOT_HEIGHT)
        ));
    }
    out.push_str("</defs>\n");

    // panels with one solid pin and one dashed rail curve per point and direction, the sweep down first
    for (p, ((state, title), left)) in PANELS.iter().zip(LEFTS).enumerate() {
        let axes = Axes { x_end: x_ends[p], ..axes };
        panel(&mut out, &axes, left, state, title);
        for (k, at) in ats.iter().enumerate() {
            for (direction, points) in curves[k][p].iter().rev() {
                let style = if *direction == "down" { DOWN_STYLE } else { UP_STYLE };
                let pin: Vec<(f64, f64)> = points.iter().map(|q| (q.0, q.1)).collect();
                let rail: Vec<(f64, f64)> = points.iter().map(|q| (q.0, q.2)).collect();
                for (what, data, dash) in [("pin", pin, ""), ("rail", rail, RAIL_DASH)] {
                    out.push_str(&format!(
                        "<path id=\"{state}-{direction}-{what}-{k}\" d=\"{}\" fill=\"none\" stroke=\"{}\"{style}{dash} clip-path=\"url(#clip-{state})\"><title>{} {} °C {what}, sweep {direction}</title></path>\n",
                        path_data(&axes, left, &data),
                        COLOURS[k],
                        escape(&at.corner),
                        escape(&at.temp)
                    ));
                }
            }
        }
        out.push_str("</g>\n");
    }

    // legend
    let mut y = TOP + PLOT_HEIGHT + 70.0;
    let mut x = LEFTS[0];
    for (k, at) in ats.iter().enumerate() {
        out.push_str(&format!(
            "<line x1=\"{}\" y1=\"{y}\" x2=\"{}\" y2=\"{y}\" stroke=\"{}\" stroke-width=\"3\"/>\n",
            num(x),
            num(x + 24.0),
            COLOURS[k],
            y = num(y)
        ));
        out.push_str(&format!("<text x=\"{}\" y=\"{}\">{}, {} °C</text>\n", num(x + 30.0), num(y + 4.0), escape(&at.corner), escape(&at.temp)));
        x += 130.0;
    }
    y += LINE_STEP;
    x = LEFTS[0];
    let samples = [(CURRENTS[0].1, UP_STYLE, ""), (CURRENTS[1].1, UP_STYLE, RAIL_DASH), ("sweep down", DOWN_STYLE, "")];
    for (what, style, dash) in samples {
        out.push_str(&format!(
            "<line x1=\"{}\" y1=\"{y}\" x2=\"{}\" y2=\"{y}\" stroke=\"black\"{style}{dash}/>\n",
            num(x),
            num(x + 24.0),
            y = num(y)
        ));
        out.push_str(&format!("<text x=\"{}\" y=\"{}\">{what}</text>\n", num(x + 30.0), num(y + 4.0)));
        x += 210.0;
    }
    out.push_str(&format!("<text x=\"{}\" y=\"{}\">{}</text>\n", num(x), num(y + 4.0), escape(cell)));

    // points not drawn, each after a sample of its curve
    for (k, what, direction, text) in &notes {
        y += LINE_STEP;
        let dash = if *what == "pin" { "" } else { RAIL_DASH };
        let style = if *direction == "down" { DOWN_STYLE } else { UP_STYLE };
        out.push_str(&format!(
            "<line x1=\"{}\" y1=\"{y}\" x2=\"{}\" y2=\"{y}\" stroke=\"{}\"{style}{dash}/>\n",
            num(LEFTS[0]),
            num(LEFTS[0] + 24.0),
            COLOURS[*k],
            y = num(y)
        ));
        out.push_str(&format!("<text x=\"{}\" y=\"{}\" font-size=\"11\">{}</text>\n", num(LEFTS[0] + 30.0), num(y + 4.0), escape(text)));
    }
    out.push_str("</svg>\n");
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn at_points_parse() {
        assert_eq!(parse_at("ff:-40").unwrap(), At { corner: "ff".into(), temp: "-40".into(), value: -40.0 });
        for bad in ["tt", "tt:", ":25", "tt:warm"] {
            assert!(parse_at(bad).is_err(), "{bad}");
        }
    }

    #[test]
    fn axes_round_out_to_decades() {
        let axes = Axes::fit(1.2, [0.0, -1.0, 0.02, 3.5]).unwrap();
        assert_eq!((axes.low_decade, axes.high_decade), (-2, 1));
        let axes = Axes::fit(1.2, [1e-6, 0.001, 10.0]).unwrap();
        assert_eq!((axes.low_decade, axes.high_decade), (-3, 1));
        let axes = Axes::fit(1.2, [1.0]).unwrap();
        assert_eq!((axes.low_decade, axes.high_decade), (0, 1));
        assert!(Axes::fit(1.2, [0.0, -1.0]).is_none());
    }

    #[test]
    fn steps_cut_the_sweep_into_six_parts_or_fewer() {
        assert!((tick_step(1.2) - 0.2).abs() < 1e-12);
        assert!((tick_step(1.0) - 0.2).abs() < 1e-12);
        assert!((tick_step(1.5) - 0.25).abs() < 1e-12);
        assert!((tick_step(3.3) - 1.0).abs() < 1e-12);
    }

    #[test]
    fn points_at_or_below_zero_are_counted_in_runs() {
        let curve = [(0.0, -0.5), (0.1, 1.0), (0.2, 0.0), (0.3, -2.0), (0.4, 3.0), (0.5, 0.0), (0.6, -1.0)];
        assert_eq!(
            not_drawn(&curve).unwrap(),
            "at or below 0 nA at 5 points, not drawn (rail voltage 0 V, 0.2 to 0.3 V and 0.5 to 0.6 V, lowest -2 nA)"
        );
        assert_eq!(
            not_drawn(&[(1.16, -0.01), (1.2, -0.18)]).unwrap(),
            "at or below 0 nA at 2 points, not drawn (rail voltage 1.16 to 1.2 V, lowest -0.18 nA)"
        );
        assert_eq!(not_drawn(&[(0.0, 0.0), (0.4, 1.0)]).unwrap(), "at or below 0 nA at 1 point, not drawn (rail voltage 0 V, lowest 0 nA)");
        assert_eq!(not_drawn(&[(0.0, 1e-9), (0.4, 1.0)]), None);
    }

    #[test]
    fn pen_lifts_at_points_without_current() {
        let axes = Axes { x_end: 1.0, low_decade: 0, high_decade: 1 };
        let d = path_data(&axes, 0.0, &[(0.0, 1.0), (0.5, 10.0), (0.6, 0.0), (0.8, 1.0), (1.0, 1.0)]);
        assert_eq!(d, "M0.00 330.00 L170.00 40.00 M272.00 330.00 L340.00 330.00");
    }
}
