//! Backfeed from the bus into the dead rail: bf_<state>_<name>.dat for the held, dead and enabled states.

use crate::format::{figure, significant};
use crate::table::Table;
use std::path::Path;

/// The bench states, in the order of the figures and of backfeed.csv.
pub const STATES: [&str; 3] = ["held", "dead", "enabled"];

/// The held rail is swept up and back down; the dead-core states only up.
pub const DIRECTIONS: [&str; 2] = ["up", "down"];

pub const CSV_HEADER: &str = "state,direction,cell,rail_v,pin_na,rail_na";

/// One sweep of the rail voltage in one direction, currents in amperes.
pub struct Sweep {
    pub direction: &'static str,
    pub rail_v: Vec<f64>,
    pub pin: Vec<f64>,
    pub rail: Vec<f64>,
}

/// The sweeps of one cell, per state in the order of STATES.
pub struct Runs {
    pub name: String,
    pub states: Vec<Vec<Sweep>>,
}

impl Runs {
    pub fn state(&self, state: &str) -> &[Sweep] {
        let k = STATES.iter().position(|s| *s == state).unwrap_or_else(|| panic!("no state {state}"));
        &self.states[k]
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Worst {
    pub value: f64,
    pub cell: String,
    pub at: f64,
    pub direction: &'static str,
    /// On the last point of its sweep, where the curve may still be rising, so the value is only a lower bound.
    pub end: bool,
}

impl Worst {
    /// Of two equal values the one on the end of a sweep is the worse, so that a bound is never hidden.
    fn worse_than(&self, other: &Worst) -> bool {
        self.value > other.value || (self.value == other.value && self.end && !other.end)
    }
}

/// The runs of a rail voltage that rise and then, for the held state, fall back: index ranges that share the top point.
pub fn directions(state: &str, rail_v: &[f64]) -> Result<Vec<(&'static str, std::ops::Range<usize>)>, String> {
    let top = (0..rail_v.len()).fold(0, |best, k| if rail_v[k] > rail_v[best] { k } else { best });
    let rises = rail_v[..=top].windows(2).all(|pair| pair[1] > pair[0]);
    let falls = rail_v[top..].windows(2).all(|pair| pair[1] < pair[0]);
    match state {
        "held" if rises && falls && top > 0 && top + 1 < rail_v.len() => Ok(vec![("up", 0..top + 1), ("down", top..rail_v.len())]),
        "held" => Err("vrail does not rise to one top and fall back from it".into()),
        _ if rises && top + 1 == rail_v.len() => Ok(vec![("up", 0..rail_v.len())]),
        _ => Err("vrail does not rise throughout".into()),
    }
}

/// The sweeps of one state of one cell. The fold of the held sweep leaves rounding errors of about 1e-14 V
/// in vrail, so rail voltages are rounded to 1 uV.
pub fn read_state(dir: &Path, state: &str, name: &str) -> Result<Vec<Sweep>, String> {
    let table = Table::read(&dir.join(format!("bf_{state}_{name}.dat")), "v-sweep", &["vrail", "ipin", "irail"])?;
    let rail_v: Vec<f64> = table.column("vrail")?.iter().map(|v| (v * 1e6).round() / 1e6).collect();
    let (pin, rail) = (table.column("ipin")?, table.column("irail")?);
    let runs = directions(state, &rail_v).map_err(|e| table.fail(&e))?;
    Ok(runs
        .into_iter()
        .map(|(direction, range)| Sweep { direction, rail_v: rail_v[range.clone()].to_vec(), pin: pin[range.clone()].to_vec(), rail: rail[range].to_vec() })
        .collect())
}

pub fn read_runs(dir: &Path, name: &str) -> Result<Runs, String> {
    let mut states = Vec::new();
    for state in STATES {
        states.push(read_state(dir, state, name)?);
    }
    Ok(Runs { name: name.to_string(), states })
}

/// The greatest value of `current` at any point of any sweep of the runs in `state`. Of equals a last point
/// of a sweep wins, and then the first.
pub fn worst(runs: &[&Runs], state: &str, current: fn(&Sweep) -> &[f64]) -> Option<Worst> {
    let mut best: Option<Worst> = None;
    for run in runs {
        for sweep in run.state(state) {
            let values = current(sweep);
            for (k, (&at, &value)) in sweep.rail_v.iter().zip(values).enumerate() {
                let point = Worst { value, cell: run.name.clone(), at, direction: sweep.direction, end: k + 1 == values.len() };
                if best.as_ref().is_none_or(|b| point.worse_than(b)) {
                    best = Some(point);
                }
            }
        }
    }
    best
}

/// Of the worst pin currents of the states, the greatest and its state; of equals a bound wins, and then the first.
pub fn worst_state(states: Vec<(&'static str, Worst)>) -> Option<(&'static str, Worst)> {
    let mut best: Option<(&'static str, Worst)> = None;
    for (state, w) in states {
        if best.as_ref().is_none_or(|(_, b)| w.worse_than(b)) {
            best = Some((state, w));
        }
    }
    best
}

/// The comment line after `figure` that says where its value lies, as `* name: what at 0.4 V, sweep up`.
fn located(name: &str, what: &str, figure: &str, w: &Worst) -> String {
    let mut line = format!("* {name}: {what} at {} V, sweep {}", significant(w.at, 4), w.direction);
    if w.end {
        line += &format!(", the last point of the sweep, so {figure} is only a lower bound on the peak");
    }
    line + "\n"
}

/// Figure lines from the runs of the cells, in argument order, and of the kit cell.
pub fn report(cells: &[Runs], kit: &Runs) -> Result<String, String> {
    let all: Vec<&Runs> = cells.iter().collect();
    let mut out = String::new();
    let mut pins = Vec::new();
    for state in STATES {
        let pin = worst(&all, state, |s| &s.pin).ok_or("no cell given")?;
        let rail = worst(&all, state, |s| &s.rail).ok_or("no cell given")?;
        for (name, worst) in [(format!("pin_{state}"), &pin), (format!("rail_{state}"), &rail)] {
            let figure_name = format!("{name}_na");
            out += &figure(&figure_name, worst.value * 1e9);
            out += &located(&name, &worst.cell, &figure_name, worst);
        }
        pins.push((state, pin));
    }

    // greatest of the states
    let (state, pin) = worst_state(pins).ok_or("no state")?;
    out += &figure("pin_na", pin.value * 1e9);
    out += &located("pin", &format!("{state}, {}", pin.cell), "pin_na", &pin);

    // kit cell
    for state in STATES {
        let pin = worst(&[kit], state, |s| &s.pin).ok_or("no kit sweep")?;
        let rail = worst(&[kit], state, |s| &s.rail).ok_or("no kit sweep")?;
        out += &figure(&format!("kit_pin_{state}_na"), pin.value * 1e9);
        out += &figure(&format!("kit_rail_{state}_na"), rail.value * 1e9);
    }
    Ok(out)
}

/// Every sweep point of the library's cells as a CSV line: states in order, then the cells in argument order,
/// then the sweep up before the sweep down. The kit cell's curves stay out, since its figures say all there is
/// (tens of mA throughout).
pub fn table(cells: &[Runs]) -> String {
    let mut out = format!("{CSV_HEADER}\n");
    for state in STATES {
        for runs in cells {
            for sweep in runs.state(state) {
                for k in 0..sweep.rail_v.len() {
                    out += &format!(
                        "{state},{},{},{},{},{}\n",
                        sweep.direction,
                        runs.name,
                        significant(sweep.rail_v[k], 4),
                        significant(sweep.pin[k] * 1e9, 4),
                        significant(sweep.rail[k] * 1e9, 4)
                    );
                }
            }
        }
    }
    out
}

/// Reads every file, writes backfeed.csv in `dir` and returns the figure lines; any broken file voids them all.
pub fn backfeed(dir: &Path, kit: &str, cells: &[String]) -> Result<String, String> {
    // A table left by an earlier run goes first, so that a failed run leaves none for collect to take.
    let path = dir.join("backfeed.csv");
    match std::fs::remove_file(&path) {
        Err(e) if e.kind() != std::io::ErrorKind::NotFound => return Err(format!("{}: {e}", path.display())),
        _ => {}
    }
    crate::check_cells(kit, cells)?;

    let mut runs = Vec::new();
    for cell in cells {
        runs.push(read_runs(dir, cell)?);
    }
    let kit = read_runs(dir, kit)?;
    let text = report(&runs, &kit)?;
    std::fs::write(&path, table(&runs)).map_err(|e| format!("{}: {e}", path.display()))?;
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sweep(direction: &'static str, rail_v: &[f64], pin_na: &[f64]) -> Sweep {
        Sweep { direction, rail_v: rail_v.to_vec(), pin: pin_na.iter().map(|x| x * 1e-9).collect(), rail: pin_na.iter().map(|x| -x * 1e-12).collect() }
    }

    /// Pin currents in nA: held up at 0, 0.6 and 1.2 V and back down, dead and enabled at 0, 0.2 and 0.4 V.
    fn runs(name: &str, up: [f64; 3], down: [f64; 3], dead: [f64; 3], enabled: [f64; 3]) -> Runs {
        let core = [0.0, 0.2, 0.4];
        Runs {
            name: name.to_string(),
            states: vec![
                vec![sweep("up", &[0.0, 0.6, 1.2], &up), sweep("down", &[1.2, 0.6, 0.0], &down)],
                vec![sweep("up", &core, &dead)],
                vec![sweep("up", &core, &enabled)],
            ],
        }
    }

    /// A cell whose enabled dead-core sweep alone matters: 0 V to 0.4 V in 0.1 V steps, pin currents in nA.
    fn enabled_core(name: &str, pin: [f64; 5]) -> Runs {
        let core: Vec<f64> = (0..5).map(|k| k as f64 * 0.1).collect();
        let mut r = runs(name, [0.0; 3], [0.0; 3], [0.0; 3], [0.0; 3]);
        r.states[2] = vec![sweep("up", &core, &pin)];
        r
    }

    fn pin_of(cells: &[&Runs], state: &str) -> (String, f64, &'static str, bool) {
        let w = worst(cells, state, |s| &s.pin).unwrap();
        (w.cell, w.at, w.direction, w.end)
    }

    fn worst_of(value: f64, cell: &str) -> Worst {
        Worst { value, cell: cell.to_string(), at: 0.6, direction: "up", end: false }
    }

    #[test]
    fn worst_point_over_cells_in_either_order() {
        let a = runs("a", [1.0, 4.0, 2.0], [2.0, 3.0, 1.0], [1.0, 1.0, 1.0], [1.0, 7.0, 1.0]);
        let b = runs("b", [3.0, 2.0, 1.0], [1.0, 2.0, 3.0], [1.0, 1.0, 9.0], [1.0, 6.0, 1.0]);
        for order in [[&a, &b], [&b, &a]] {
            assert_eq!(worst(&order, "held", |s| &s.pin).unwrap(), Worst { value: 4.0 * 1e-9, cell: "a".into(), at: 0.6, direction: "up", end: false });
            assert_eq!(worst(&order, "dead", |s| &s.pin).unwrap(), Worst { value: 9.0 * 1e-9, cell: "b".into(), at: 0.4, direction: "up", end: true });
            assert_eq!(pin_of(&order, "enabled"), ("a".into(), 0.2, "up", false));
        }
    }

    #[test]
    fn greatest_on_the_way_down_is_named_so_in_either_order() {
        let hysteresis = runs("a", [1.0, 2.0, 1.0], [1.0, 8.0, 1.0], [0.0; 3], [0.0; 3]);
        let other = runs("b", [1.0, 5.0, 1.0], [1.0, 5.0, 1.0], [0.0; 3], [0.0; 3]);
        for order in [[&hysteresis, &other], [&other, &hysteresis]] {
            assert_eq!(pin_of(&order, "held"), ("a".into(), 0.6, "down", false));
        }

        // the same peak on the way up
        let up = runs("a", [1.0, 8.0, 1.0], [1.0, 2.0, 1.0], [0.0; 3], [0.0; 3]);
        for order in [[&up, &other], [&other, &up]] {
            assert_eq!(pin_of(&order, "held"), ("a".into(), 0.6, "up", false));
        }
    }

    #[test]
    fn greatest_on_the_turn_is_the_bound_of_the_way_up() {
        let turn = runs("a", [1.0, 2.0, 9.0], [9.0, 2.0, 1.0], [0.0; 3], [0.0; 3]);
        assert_eq!(pin_of(&[&turn], "held"), ("a".into(), 1.2, "up", true));
    }

    #[test]
    fn greatest_at_the_end_of_the_way_down_is_a_bound() {
        let a = runs("a", [1.0, 2.0, 3.0], [3.0, 2.0, 9.0], [0.0; 3], [0.0; 3]);
        let b = runs("b", [1.0, 8.999, 1.0], [1.0, 1.0, 1.0], [0.0; 3], [0.0; 3]);
        for order in [[&a, &b], [&b, &a]] {
            assert_eq!(pin_of(&order, "held"), ("a".into(), 0.0, "down", true));
        }
    }

    #[test]
    fn greatest_on_the_last_point_is_a_bound_in_either_order() {
        let rising = enabled_core("a", [1.0, 2.0, 3.0, 4.0, 9.0]);
        let other = enabled_core("b", [2.0, 5.0, 3.0, 1.0, 1.0]);
        for order in [[&rising, &other], [&other, &rising]] {
            assert_eq!(pin_of(&order, "enabled"), ("a".into(), 0.4, "up", true));
        }

        // the same values falling: the greatest is on the first point, where the sweep starts at 0 V
        let falling = enabled_core("a", [9.0, 4.0, 3.0, 2.0, 1.0]);
        for order in [[&falling, &other], [&other, &falling]] {
            assert_eq!(pin_of(&order, "enabled"), ("a".into(), 0.0, "up", false));
        }
    }

    #[test]
    fn greatest_just_inside_the_end_is_a_peak() {
        let other = enabled_core("b", [2.0, 5.0, 3.0, 1.0, 4.0]);
        let inside = enabled_core("a", [1.0, 2.0, 3.0, 9.0, 8.999]);
        let end = enabled_core("a", [1.0, 2.0, 3.0, 8.999, 9.0]);
        for order in [[&inside, &other], [&other, &inside]] {
            let (cell, at, _, bound) = pin_of(&order, "enabled");
            assert!(cell == "a" && (at - 0.3).abs() < 1e-12 && !bound, "{cell} {at} {bound}");
        }
        for order in [[&end, &other], [&other, &end]] {
            assert_eq!(pin_of(&order, "enabled"), ("a".into(), 0.4, "up", true));
        }
    }

    #[test]
    fn equal_values_name_the_last_point() {
        let flat = enabled_core("a", [1.0, 2.0, 9.0, 2.0, 9.0]);
        assert_eq!(pin_of(&[&flat], "enabled"), ("a".into(), 0.4, "up", true));
        let inside = enabled_core("a", [1.0, 9.0, 1.0, 1.0, 1.0]);
        let end = enabled_core("b", [1.0, 1.0, 1.0, 1.0, 9.0]);
        for order in [[&inside, &end], [&end, &inside]] {
            assert_eq!(pin_of(&order, "enabled"), ("b".into(), 0.4, "up", true));
        }
    }

    #[test]
    fn worst_state_in_either_order() {
        let (one, two, three) = (worst_of(1.0, "a"), worst_of(2.0, "b"), worst_of(3.0, "c"));
        assert_eq!(worst_state(vec![("held", one.clone()), ("dead", two.clone()), ("enabled", three.clone())]), Some(("enabled", three.clone())));
        assert_eq!(worst_state(vec![("held", three.clone()), ("dead", two.clone()), ("enabled", one.clone())]), Some(("held", three.clone())));
        assert_eq!(worst_state(vec![("held", one.clone()), ("dead", three.clone()), ("enabled", two.clone())]), Some(("dead", three)));
        assert_eq!(worst_state(vec![("held", one.clone()), ("dead", worst_of(1.0, "b"))]), Some(("held", one.clone())));
        let end = Worst { end: true, ..worst_of(1.0, "b") };
        assert_eq!(worst_state(vec![("held", one.clone()), ("enabled", end.clone())]), Some(("enabled", end.clone())));
        assert_eq!(worst_state(vec![("held", end.clone()), ("enabled", one)]), Some(("held", end)));
        assert_eq!(worst_state(vec![]), None);
    }

    #[test]
    fn sweeps_split_at_the_top_of_the_held_rail() {
        let held = [0.0, 0.6, 1.2, 0.6, 0.0];
        assert_eq!(directions("held", &held).unwrap(), vec![("up", 0..3), ("down", 2..5)]);
        assert_eq!(directions("dead", &[0.0, 0.2, 0.4]).unwrap(), vec![("up", 0..3)]);
        assert_eq!(directions("enabled", &[0.0, 0.2, 0.4]).unwrap(), vec![("up", 0..3)]);
    }

    #[test]
    fn rails_of_the_wrong_shape_fail() {
        for rail in [&[0.0, 0.6, 1.2][..], &[1.2, 0.6, 0.0], &[0.0, 1.2, 1.2, 0.0], &[0.0, 1.2, 0.6, 0.8, 0.0], &[0.0, 0.6, 0.6, 1.2, 0.0]] {
            assert!(directions("held", rail).is_err(), "held {rail:?}");
        }
        for rail in [&[0.0, 0.2, 0.4, 0.2][..], &[0.4, 0.2, 0.0], &[0.0, 0.2, 0.2, 0.4]] {
            assert!(directions("dead", rail).is_err(), "dead {rail:?}");
            assert!(directions("enabled", rail).is_err(), "enabled {rail:?}");
        }
    }

    #[test]
    fn located_lines_say_when_the_value_is_a_bound() {
        let inside = Worst { value: 5e-9, cell: "a".into(), at: 0.39, direction: "down", end: false };
        assert_eq!(located("pin_held", "a", "pin_held_na", &inside), "* pin_held: a at 0.39 V, sweep down\n");
        let end = Worst { at: 0.4, direction: "up", end: true, ..inside };
        assert_eq!(
            located("pin_dead", "a", "pin_dead_na", &end),
            "* pin_dead: a at 0.4 V, sweep up, the last point of the sweep, so pin_dead_na is only a lower bound on the peak\n"
        );
    }

    #[test]
    fn report_lists_figures_in_order() {
        let cells = [
            runs("a", [1.0, 4.0, 2.0], [2.0, 5.0, 1.0], [1.0, 1.0, 1.0], [1.0, 3.0, 2.0]),
            runs("b", [3.0, 2.0, 1.0], [1.0, 2.0, 3.0], [1.0, 1.0, 9.0], [1.0, 6.0, 1.0]),
        ];
        let kit = runs("k", [0.5, 0.25, 0.125], [0.125, 0.25, 0.5], [2.0, 1.0, 0.0], [4.0, 1.0, 0.0]);
        let text = report(&cells, &kit).unwrap();
        let names: Vec<&str> = text.lines().filter(|l| !l.starts_with("* ")).map(|l| l.split(" = ").next().unwrap()).collect();
        assert_eq!(
            names,
            [
                "pin_held_na",
                "rail_held_na",
                "pin_dead_na",
                "rail_dead_na",
                "pin_enabled_na",
                "rail_enabled_na",
                "pin_na",
                "kit_pin_held_na",
                "kit_rail_held_na",
                "kit_pin_dead_na",
                "kit_rail_dead_na",
                "kit_pin_enabled_na",
                "kit_rail_enabled_na"
            ]
        );
        assert!(text.contains("pin_held_na = 5.000000e+00\n* pin_held: a at 0.6 V, sweep down\n"), "{text}");
        assert!(text.contains("pin_enabled_na = 6.000000e+00\n* pin_enabled: b at 0.2 V, sweep up\n"), "{text}");
        assert!(
            text.contains("pin_na = 9.000000e+00\n* pin: dead, b at 0.4 V, sweep up, the last point of the sweep, so pin_na is only a lower bound on the peak\n"),
            "{text}"
        );
        assert!(text.contains("kit_pin_enabled_na = 4.000000e+00\n"), "{text}");
        assert!(text.contains("kit_rail_held_na = -1.250000e-04\n"), "{text}");
    }

    #[test]
    fn table_orders_states_then_cells_then_directions() {
        let cells = [
            runs("a", [1.0, 4.0, 2.0], [2.0, 4.0, 1.0], [1.0, 1.0, 1.0], [1.0, 3.0, 2.0]),
            runs("b", [0.5, 0.25, 0.125], [0.125, 0.25, 0.5], [2.0, 1.0, 0.0], [4.0, 1.0, 0.0]),
        ];
        let text = table(&cells);
        let keys: Vec<String> = text.lines().skip(1).step_by(3).map(|l| l.split(',').take(3).collect::<Vec<_>>().join(",")).collect();
        assert_eq!(
            keys,
            ["held,up,a", "held,down,a", "held,up,b", "held,down,b", "dead,up,a", "dead,up,b", "enabled,up,a", "enabled,up,b"]
        );
        assert!(text.starts_with("state,direction,cell,rail_v,pin_na,rail_na\nheld,up,a,0,1,-0.001\nheld,up,a,0.6,4,-0.004\n"), "{text}");
        assert!(text.contains("\nheld,down,a,1.2,2,-0.002\nheld,down,a,0.6,4,-0.004\n"), "{text}");
    }
}
