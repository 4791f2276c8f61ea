//! Backfeed from the bus into the dead rail: bf_held_<name>.dat and bf_dead_<name>.dat.

use crate::format::{figure, significant};
use crate::table::Table;
use std::path::Path;

/// The two bench states, in the order of the figures and of backfeed.csv.
pub const STATES: [&str; 2] = ["held", "dead"];

pub const CSV_HEADER: &str = "state,cell,rail_v,pin_na,rail_na";

/// One sweep of the rail voltage, currents in amperes.
pub struct Sweep {
    pub rail_v: Vec<f64>,
    pub pin: Vec<f64>,
    pub rail: Vec<f64>,
}

/// The held and the dead sweep of one cell.
pub struct Runs {
    pub name: String,
    pub held: Sweep,
    pub dead: Sweep,
}

impl Runs {
    pub fn state(&self, state: &str) -> &Sweep {
        if state == "held" {
            &self.held
        } else {
            &self.dead
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Worst {
    pub value: f64,
    pub cell: String,
    pub at: f64,
    /// On the last point of its sweep, where the curve may still be rising, so the value is only a lower bound.
    pub end: bool,
}

impl Worst {
    /// Of two equal values the one on the end of a sweep is the worse, so that a bound is never hidden.
    fn worse_than(&self, other: &Worst) -> bool {
        self.value > other.value || (self.value == other.value && self.end && !other.end)
    }
}

pub fn read_sweep(dir: &Path, state: &str, name: &str) -> Result<Sweep, String> {
    let table = Table::read(&dir.join(format!("bf_{state}_{name}.dat")), "v-sweep", &["ipin", "irail"])?;
    Ok(Sweep { rail_v: table.column("v-sweep")?.to_vec(), pin: table.column("ipin")?.to_vec(), rail: table.column("irail")?.to_vec() })
}

pub fn read_runs(dir: &Path, name: &str) -> Result<Runs, String> {
    Ok(Runs { name: name.to_string(), held: read_sweep(dir, "held", name)?, dead: read_sweep(dir, "dead", name)? })
}

/// The greatest value of `current` at any point of any of the runs in `state`. Of equals a last point
/// of a sweep wins, and then the first.
pub fn worst(runs: &[&Runs], state: &str, current: fn(&Sweep) -> &[f64]) -> Option<Worst> {
    let mut best: Option<Worst> = None;
    for run in runs {
        let sweep = run.state(state);
        let values = current(sweep);
        for (k, (&at, &value)) in sweep.rail_v.iter().zip(values).enumerate() {
            let point = Worst { value, cell: run.name.clone(), at, end: k + 1 == values.len() };
            if best.as_ref().is_none_or(|b| point.worse_than(b)) {
                best = Some(point);
            }
        }
    }
    best
}

/// Of the worst pin currents in the held and the dead state, the greater and its state.
pub fn worse_state(held: Worst, dead: Worst) -> (&'static str, Worst) {
    if dead.worse_than(&held) {
        ("dead", dead)
    } else {
        ("held", held)
    }
}

/// The comment line after `figure` that says where its value lies, as `* name: what at 0.4 V`.
fn located(name: &str, what: &str, figure: &str, w: &Worst) -> String {
    let mut line = format!("* {name}: {what} at {} V", significant(w.at, 4));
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
        pins.push(pin);
    }

    // greater of the two states
    let dead = pins.pop().unwrap();
    let held = pins.pop().unwrap();
    let (state, pin) = worse_state(held, dead);
    out += &figure("pin_na", pin.value * 1e9);
    out += &located("pin", &format!("{state}, {}", pin.cell), "pin_na", &pin);

    // kit cell
    for state in STATES {
        let pin = worst(&[kit], state, |s| &s.pin).unwrap();
        let rail = worst(&[kit], state, |s| &s.rail).unwrap();
        out += &figure(&format!("kit_pin_{state}_na"), pin.value * 1e9);
        out += &figure(&format!("kit_rail_{state}_na"), rail.value * 1e9);
    }
    Ok(out)
}

/// Every sweep point of the library's cells as a CSV line: held before dead, the cells in argument
/// order. The kit cell's curves stay out, since its figures say all there is (tens of mA throughout).
pub fn table(cells: &[Runs]) -> String {
    let mut out = format!("{CSV_HEADER}\n");
    for state in STATES {
        for runs in cells {
            let sweep = runs.state(state);
            for k in 0..sweep.rail_v.len() {
                out += &format!(
                    "{state},{},{},{},{}\n",
                    runs.name,
                    significant(sweep.rail_v[k], 4),
                    significant(sweep.pin[k] * 1e9, 4),
                    significant(sweep.rail[k] * 1e9, 4)
                );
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

    fn runs(name: &str, held: [f64; 3], dead: [f64; 3]) -> Runs {
        let sweep = |pin: [f64; 3]| Sweep {
            rail_v: vec![0.0, 0.6, 1.2],
            pin: pin.iter().map(|x| x * 1e-9).collect(),
            rail: pin.iter().map(|x| -x * 1e-12).collect(),
        };
        Runs { name: name.to_string(), held: sweep(held), dead: sweep(dead) }
    }

    /// A cell with only a dead-core sweep that matters: 0 V to 0.4 V in 0.1 V steps, pin currents in nA.
    fn dead_core(name: &str, pin: [f64; 5]) -> Runs {
        let sweep = |pin: &[f64]| Sweep {
            rail_v: (0..pin.len()).map(|k| k as f64 * 0.1).collect(),
            pin: pin.iter().map(|x| x * 1e-9).collect(),
            rail: vec![0.0; pin.len()],
        };
        Runs { name: name.to_string(), held: sweep(&[0.0, 0.0]), dead: sweep(&pin) }
    }

    fn dead_pin(cells: &[&Runs]) -> (String, f64, bool) {
        let w = worst(cells, "dead", |s| &s.pin).unwrap();
        (w.cell, w.at, w.end)
    }

    fn worst_of(value: f64, cell: &str) -> Worst {
        Worst { value, cell: cell.to_string(), at: 0.6, end: false }
    }

    #[test]
    fn worst_point_over_cells_in_either_order() {
        let a = runs("a", [1.0, 4.0, 2.0], [1.0, 1.0, 1.0]);
        let b = runs("b", [3.0, 2.0, 1.0], [1.0, 1.0, 9.0]);
        for order in [[&a, &b], [&b, &a]] {
            assert_eq!(worst(&order, "held", |s| &s.pin).unwrap(), Worst { value: 4.0 * 1e-9, cell: "a".into(), at: 0.6, end: false });
            assert_eq!(worst(&order, "dead", |s| &s.pin).unwrap(), Worst { value: 9.0 * 1e-9, cell: "b".into(), at: 1.2, end: true });
        }

        // -1 pA at 0 V in a and at 1.2 V in b: the end of b's sweep wins
        let rail = worst(&[&a, &b], "held", |s| &s.rail).unwrap();
        assert_eq!((rail.cell.as_str(), rail.at, rail.end), ("b", 1.2, true));
    }

    #[test]
    fn greatest_on_the_last_point_is_a_bound_in_either_order() {
        let rising = dead_core("a", [1.0, 2.0, 3.0, 4.0, 9.0]);
        let other = dead_core("b", [2.0, 5.0, 3.0, 1.0, 1.0]);
        for order in [[&rising, &other], [&other, &rising]] {
            assert_eq!(dead_pin(&order), ("a".into(), 0.4, true));
        }

        // the same values falling: the greatest is on the first point, where the sweep starts at 0 V
        let falling = dead_core("a", [9.0, 4.0, 3.0, 2.0, 1.0]);
        for order in [[&falling, &other], [&other, &falling]] {
            assert_eq!(dead_pin(&order), ("a".into(), 0.0, false));
        }
    }

    #[test]
    fn greatest_inside_is_a_peak_in_either_order() {
        let a = dead_core("a", [1.0, 9.0, 3.0, 2.0, 1.0]);
        let b = dead_core("b", [2.0, 5.0, 3.0, 1.0, 4.0]);
        for order in [[&a, &b], [&b, &a]] {
            assert_eq!(dead_pin(&order), ("a".into(), 0.1, false));
        }
    }

    #[test]
    fn greatest_just_inside_the_end_is_a_peak() {
        let other = dead_core("b", [2.0, 5.0, 3.0, 1.0, 4.0]);
        let inside = dead_core("a", [1.0, 2.0, 3.0, 9.0, 8.999]);
        let end = dead_core("a", [1.0, 2.0, 3.0, 8.999, 9.0]);
        for order in [[&inside, &other], [&other, &inside]] {
            let (cell, at, bound) = dead_pin(&order);
            assert!(cell == "a" && (at - 0.3).abs() < 1e-12 && !bound, "{cell} {at} {bound}");
        }
        for order in [[&end, &other], [&other, &end]] {
            assert_eq!(dead_pin(&order), ("a".into(), 0.4, true));
        }
    }

    #[test]
    fn equal_values_name_the_last_point() {
        let flat = dead_core("a", [1.0, 2.0, 9.0, 2.0, 9.0]);
        assert_eq!(dead_pin(&[&flat]), ("a".into(), 0.4, true));
        let inside = dead_core("a", [1.0, 9.0, 1.0, 1.0, 1.0]);
        let end = dead_core("b", [1.0, 1.0, 1.0, 1.0, 9.0]);
        for order in [[&inside, &end], [&end, &inside]] {
            assert_eq!(dead_pin(&order), ("b".into(), 0.4, true));
        }
    }

    #[test]
    fn worse_state_in_either_order() {
        assert_eq!(worse_state(worst_of(1.0, "a"), worst_of(2.0, "b")), ("dead", worst_of(2.0, "b")));
        assert_eq!(worse_state(worst_of(2.0, "b"), worst_of(1.0, "a")), ("held", worst_of(2.0, "b")));
        assert_eq!(worse_state(worst_of(1.0, "a"), worst_of(1.0, "b")), ("held", worst_of(1.0, "a")));
        let end = Worst { end: true, ..worst_of(1.0, "b") };
        assert_eq!(worse_state(worst_of(1.0, "a"), end.clone()), ("dead", end.clone()));
        assert_eq!(worse_state(end.clone(), worst_of(1.0, "a")), ("held", end));
    }

    #[test]
    fn located_lines_say_when_the_value_is_a_bound() {
        let inside = Worst { value: 5e-9, cell: "a".into(), at: 0.39, end: false };
        assert_eq!(located("pin_dead", "a", "pin_dead_na", &inside), "* pin_dead: a at 0.39 V\n");
        let end = Worst { at: 0.4, end: true, ..inside };
        assert_eq!(
            located("pin_dead", "a", "pin_dead_na", &end),
            "* pin_dead: a at 0.4 V, the last point of the sweep, so pin_dead_na is only a lower bound on the peak\n"
        );
    }

    #[test]
    fn report_lists_figures_in_order() {
        let cells = [runs("a", [1.0, 4.0, 2.0], [1.0, 1.0, 1.0]), runs("b", [3.0, 2.0, 1.0], [1.0, 1.0, 9.0])];
        let kit = runs("k", [0.5, 0.25, 0.125], [2.0, 1.0, 0.0]);
        let text = report(&cells, &kit).unwrap();
        let names: Vec<&str> = text.lines().filter(|l| !l.starts_with("* ")).map(|l| l.split(" = ").next().unwrap()).collect();
        assert_eq!(
            names,
            [
                "pin_held_na",
                "rail_held_na",
                "pin_dead_na",
                "rail_dead_na",
                "pin_na",
                "kit_pin_held_na",
                "kit_rail_held_na",
                "kit_pin_dead_na",
                "kit_rail_dead_na"
            ]
        );
        assert!(text.contains("pin_held_na = 4.000000e+00\n* pin_held: a at 0.6 V\n"), "{text}");
        assert!(
            text.contains("pin_na = 9.000000e+00\n* pin: dead, b at 1.2 V, the last point of the sweep, so pin_na is only a lower bound on the peak\n"),
            "{text}"
        );
        assert!(text.contains("kit_pin_dead_na = 2.000000e+00\n"), "{text}");
        assert!(text.contains("kit_rail_held_na = -1.250000e-04\n"), "{text}");
    }

    #[test]
    fn table_orders_states_then_cells() {
        let cells = [runs("a", [1.0, 4.0, 2.0], [1.0, 1.0, 1.0]), runs("b", [0.5, 0.25, 0.125], [2.0, 1.0, 0.0])];
        let text = table(&cells);
        let keys: Vec<String> = text.lines().skip(1).map(|l| l.split(',').take(2).collect::<Vec<_>>().join(",")).collect();
        assert_eq!(keys, ["held,a", "held,a", "held,a", "held,b", "held,b", "held,b", "dead,a", "dead,a", "dead,a", "dead,b", "dead,b", "dead,b"]);
        assert!(text.starts_with("state,cell,rail_v,pin_na,rail_na\nheld,a,0,1,-0.001\nheld,a,0.6,4,-0.004\n"), "{text}");
    }
}
