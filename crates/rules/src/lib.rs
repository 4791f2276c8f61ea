//! SG13G2 rule values used by the generator, named as in the kit's layout rules.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

pub const KIT: &str = "ihp-sg13g2";

/// Rule name and value in um (um2 for areas).
pub const TABLE: &[(&str, f64)] = &[
    ("grid", 0.005),
    // NWell
    ("NW.a", 0.62),
    ("NW.b1", 1.80),
    ("NW.c", 0.31),
    ("NW.d", 0.31),
    ("NW.d1", 0.62),
    ("NW.e", 0.24),
    ("NW.f", 0.24),
    // Activ
    ("Act.a", 0.15),
    ("Act.b", 0.21),
    ("Act.c", 0.23),
    // ThickGateOx
    ("TGO.a", 0.27),
    ("TGO.b", 0.27),
    ("TGO.c", 0.34),
    ("TGO.d", 0.34),
    ("TGO.e", 0.86),
    ("TGO.f", 0.86),
    // GatPoly
    ("Gat.a", 0.13),
    ("Gat.a3", 0.45),
    ("Gat.b", 0.18),
    ("Gat.b1", 0.25),
    ("Gat.c", 0.18),
    ("Gat.d", 0.07),
    // pSD
    ("pSD.a", 0.31),
    ("pSD.b", 0.31),
    ("pSD.c", 0.18),
    ("pSD.d", 0.18),
    ("pSD.d1", 0.03),
    ("pSD.i", 0.30),
    ("pSD.j", 0.30),
    ("pSD.j1", 0.40),
    // Cont
    ("Cnt.a", 0.16),
    ("Cnt.b", 0.18),
    ("Cnt.c", 0.07),
    ("Cnt.d", 0.07),
    ("Cnt.e", 0.14),
    ("Cnt.f", 0.11),
    ("Cnt.g1", 0.09),
    // Metal1 and Via1
    ("M1.a", 0.16),
    ("M1.b", 0.18),
    ("M1.c1", 0.05),
    ("M1.d", 0.09),
    ("M1.e", 0.22),
    ("M1.e_w", 0.30),
    ("V1.a", 0.19),
    ("V1.b", 0.22),
    ("V1.c", 0.01),
    ("V1.c1", 0.05),
    // Metal2
    ("Mn.a", 0.20),
    ("Mn.b", 0.21),
    ("Mn.c", 0.005),
    ("Mn.d", 0.144),
];

/// Value in um; a name missing from the table is a programming error.
pub fn um(name: &str) -> f64 {
    TABLE
        .iter()
        .find(|(n, _)| *n == name)
        .map(|(_, v)| *v)
        .unwrap_or_else(|| panic!("rule {name} is not in the rule table"))
}

/// Length rule in nm.
pub fn nm(name: &str) -> i64 {
    (um(name) * 1000.0).round() as i64
}

/// Area rule in nm2.
pub fn nm2(name: &str) -> i64 {
    (um(name) * 1.0e6).round() as i64
}

/// The generator draws for one kit only.
pub fn check_kit(name: &str) -> Result<(), String> {
    if name == KIT {
        Ok(())
    } else {
        Err(format!(
            "unsupported kit '{name}': the generator draws for {KIT} only"
        ))
    }
}

/// The kit's own rule value file under PDK_ROOT.
pub fn kit_rule_file(pdk_root: &Path) -> PathBuf {
    pdk_root
        .join(KIT)
        .join("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
}

/// Key of a rule in the kit's file (NW.b1 is NW_b1 there).
pub fn kit_key(name: &str) -> String {
    name.replacen('.', "_", 1)
}

/// Compares every table entry with the kit's file and lists each missing or unequal value.
pub fn compare_with_kit(path: &Path) -> Result<(), Vec<String>> {
    let text = std::fs::read_to_string(path)
        .map_err(|e| vec![format!("{}: cannot read: {e}", path.display())])?;
    let json: serde_json::Value = serde_json::from_str(&text)
        .map_err(|e| vec![format!("{}: not JSON: {e}", path.display())])?;
    let kit: BTreeMap<String, serde_json::Value> = match json.get("drc_rules") {
        Some(serde_json::Value::Object(map)) => map.clone().into_iter().collect(),
        _ => return Err(vec![format!("{}: no drc_rules table", path.display())]),
    };
    let mut problems = Vec::new();
    for (name, value) in TABLE {
        let key = kit_key(name);
        match kit.get(&key).and_then(|v| v.as_f64()) {
            None => problems.push(format!("{name}: missing in the kit ({key})")),
            Some(kit_value) if (kit_value - value).abs() > 1e-9 => {
                problems.push(format!("{name}: table {value}, kit {kit_value}"))
            }
            Some(_) => {}
        }
    }
    if problems.is_empty() {
        Ok(())
    } else {
        Err(problems)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn cases() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/rules")
    }

    #[test]
    fn table_equals_kit() {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must be set");
        if let Err(problems) = compare_with_kit(&kit_rule_file(Path::new(&root))) {
            panic!("rule table differs from the kit:\n{}", problems.join("\n"));
        }
    }

    #[test]
    fn unequal_value_fails() {
        let problems = compare_with_kit(&cases().join("nw_b1_unequal.json")).unwrap_err();
        assert!(problems.iter().any(|p| p.starts_with("NW.b1: table 1.8, kit 1.79")));
    }

    #[test]
    fn missing_value_fails() {
        let problems = compare_with_kit(&cases().join("m1_b_missing.json")).unwrap_err();
        assert!(problems.iter().any(|p| p.starts_with("M1.b: missing")));
    }

    #[test]
    fn garbled_file_fails() {
        assert!(compare_with_kit(&cases().join("garbled.json")).is_err());
        assert!(compare_with_kit(&cases().join("absent.json")).is_err());
    }

    #[test]
    fn other_kit_is_refused() {
        let message = check_kit("nokit").unwrap_err();
        assert!(message.contains("nokit") && message.contains(KIT));
        assert!(check_kit(KIT).is_ok());
    }

    #[test]
    fn lengths_in_nm() {
        assert_eq!(nm("NW.b1"), 1800);
        assert_eq!(nm2("M1.d"), 90_000);
    }
}
