//! Reads the values that a deck prints as "r_NAME = NUMBER".

use std::collections::BTreeMap;

/// Every wanted measure from an ngspice log. A missing, repeated or unparsed value fails.
pub fn read_log(log: &str, wanted: &[String]) -> Result<BTreeMap<String, f64>, String> {
    if log.trim().is_empty() {
        return Err("empty log".into());
    }
    let mut found: BTreeMap<String, f64> = BTreeMap::new();
    for line in log.lines() {
        let Some(rest) = line.trim_start().strip_prefix("r_") else { continue };
        let Some((name, value)) = rest.split_once('=') else { continue };
        let name = name.trim().to_string();
        if !wanted.iter().any(|w| w.eq_ignore_ascii_case(&name)) {
            continue;
        }
        let text = value.trim();
        let number: f64 = text.parse().map_err(|_| format!("{name}: unparsed value \"{text}\""))?;
        if !number.is_finite() {
            return Err(format!("{name}: value {text} is not finite"));
        }
        if found.insert(name.to_ascii_lowercase(), number).is_some() {
            return Err(format!("{name}: printed twice"));
        }
    }
    let missing: Vec<&String> = wanted.iter().filter(|w| !found.contains_key(&w.to_ascii_lowercase())).collect();
    if !missing.is_empty() {
        let list: Vec<&str> = missing.iter().take(5).map(|s| s.as_str()).collect();
        return Err(format!("{} measures missing: {}", missing.len(), list.join(", ")));
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn wanted() -> Vec<String> {
        vec!["c0_d".into(), "c0_s".into()]
    }

    #[test]
    fn reads_printed_values_and_skips_measure_reports() {
        let log = "c0_d                =  1.00000e-10 targ=  2.0e-10 trig=  1.0e-10\nr_c0_d = 1.234500e-10\nr_c0_s = 9.800000e-11\n";
        let v = read_log(log, &wanted()).unwrap();
        assert_eq!(v["c0_d"], 1.2345e-10);
        assert_eq!(v["c0_s"], 9.8e-11);
    }

    #[test]
    fn missing_measure_fails() {
        let log = "r_c0_d = 1.2e-10\nError: measure  c0_s  : out of interval\n";
        assert!(read_log(log, &wanted()).unwrap_err().contains("c0_s"));
    }

    #[test]
    fn garbled_number_fails() {
        let log = "r_c0_d = 1.2e-1O\nr_c0_s = 9.8e-11\n";
        assert!(read_log(log, &wanted()).unwrap_err().contains("unparsed"));
    }

    #[test]
    fn empty_log_fails() {
        assert!(read_log("", &wanted()).is_err());
        assert!(read_log("\n  \n", &wanted()).is_err());
    }

    #[test]
    fn repeated_measure_fails() {
        let log = "r_c0_d = 1.2e-10\nr_c0_d = 1.3e-10\nr_c0_s = 9.8e-11\n";
        assert!(read_log(log, &wanted()).is_err());
    }
}
