use std::path::{Path, PathBuf};

use cellgen::generate::{self, VBIAS_X};
use cellgen::profile::{self, Profile};
use cellgen::topology::Topology;
use layout::{sg13g2, Rect};

fn root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must be set"))
}

fn kit_profile() -> Profile {
    profile::read_profile(&profile::kit_gds(&root())).unwrap()
}

fn wellbias() -> Topology {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../cells/ipso_wellbias_1/topology.toml");
    Topology::read(&path).unwrap()
}

fn first_candidate() -> generate::Candidate {
    let top = wellbias();
    generate::options(&top)
        .iter()
        .find_map(|o| generate::build(&top, &kit_profile(), o).ok())
        .expect("no option of ipso_wellbias_1 could be drawn")
}

#[test]
fn generated_cell_reads_back_unchanged() {
    let candidate = first_candidate();
    let path = std::env::temp_dir().join(format!("wellbias_round_trip_{}.gds", std::process::id()));
    layout::write_gds(&[candidate.cell.clone()], &path).unwrap();
    let back = layout::read_gds(&path).unwrap();
    std::fs::remove_file(&path).ok();
    assert_eq!(back.len(), 1);
    assert_eq!(back[0].name, "ipso_wellbias_1");
    assert_eq!(back[0].canonical(), candidate.cell.canonical());
    assert_eq!(back[0].labels, candidate.cell.labels);
}

#[test]
fn kit_profile_is_read() {
    let p = kit_profile();
    assert_eq!(p.row_height, 3780);
    assert_eq!(p.site_width, 480);
    assert_eq!(p.nwell_overhang, 240);
}

#[test]
fn island_keeps_nw_b1_from_every_vdd_well() {
    let candidate = first_candidate();
    let p = kit_profile();
    let wells: Vec<Rect> = candidate.cell.on(sg13g2::NWELL).copied().collect();
    let island = wells
        .iter()
        .find(|r| r.contains(VBIAS_X, r.y0 + 1))
        .copied()
        .expect("no NWell under the VBIAS pin");
    // a neighbour's well reaches its overhang into this cell
    let left_neighbour = Rect::new(-1000, p.nwell_y.0, p.nwell_overhang, p.nwell_y.1);
    let right_neighbour = left_neighbour.mirror_x(candidate.width / 2);
    for other in wells.iter().filter(|r| **r != island).chain([&left_neighbour, &right_neighbour]) {
        assert!(island.gap(other) >= rules::nm("NW.b1"), "{island:?} near {other:?}");
    }
    assert_eq!(candidate.pins.vbias, Rect::new(VBIAS_X - 100, 0, VBIAS_X + 100, 7560));
    assert_eq!(candidate.width % p.site_width, 0);
}

#[test]
fn profile_without_nwell_fails() {
    let mut cell = layout::Cell::new("sg13g2_fill_1");
    cell.add(sg13g2::PR_BOUNDARY, Rect::new(0, 0, 480, 3780));
    assert!(profile::profile_of(&cell).is_err());
}

#[test]
fn missing_kit_gds_fails() {
    assert!(profile::read_profile(Path::new("/nonexistent/sg13g2_stdcell.gds")).is_err());
}

#[test]
fn one_finger_island_width_is_the_architecture_floor() {
    // edge NWell 0.62 - 0.24, two NW.b1 gaps and one contacted PMOS finger in its NWell:
    // 0.38 + 1.80 + (0.81 + 2 x 0.31) + 1.80 + 0.38 = 5.79 um, so 13 sites of 0.48 um
    let candidate = first_candidate();
    assert_eq!(candidate.width, 13 * 480);
    let area_um2 = candidate.width as f64 * candidate.height as f64 / 1e6;
    assert!((area_um2 - 47.1744).abs() < 1e-9);
}

#[test]
fn malformed_topology_writes_nothing() {
    let out = std::env::temp_dir().join(format!("cellgen_malformed_{}", std::process::id()));
    let cell = out.join("cells/ipso_case_1");
    std::fs::create_dir_all(&cell).unwrap();
    let case = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/topology/unknown_device.toml");
    std::fs::copy(&case, cell.join("topology.toml")).unwrap();
    let run = std::process::Command::new(env!("CARGO_BIN_EXE_cellgen"))
        .current_dir(&out)
        .args(["--out", ".", "build", "ipso_case_1"])
        .output()
        .unwrap();
    let message = String::from_utf8_lossy(&run.stderr).to_string();
    let written: Vec<_> = ["build", "lef", "reports"].iter().filter(|d| out.join(d).exists()).collect();
    std::fs::remove_dir_all(&out).ok();
    assert!(!run.status.success());
    assert!(message.contains("cells/ipso_case_1/topology.toml:18:"), "{message}");
    assert!(written.is_empty(), "written: {written:?}");
}

#[test]
fn other_kit_is_refused_by_the_generator() {
    let run = std::process::Command::new(env!("CARGO_BIN_EXE_cellgen"))
        .args(["--kit", "nokit", "site"])
        .output()
        .unwrap();
    assert!(!run.status.success());
    assert!(String::from_utf8_lossy(&run.stderr).contains("unsupported kit 'nokit'"));
}

#[test]
fn inner_metal_keeps_off_the_cell_edges() {
    let top = wellbias();
    let p = kit_profile();
    for option in generate::options(&top) {
        let Ok(c) = generate::build(&top, &p, &option) else { continue };
        let rails: Vec<Rect> = c.pins.vdd.iter().chain(c.pins.vss.iter()).copied().collect();
        for r in c.cell.on(sg13g2::METAL1).filter(|r| !rails.contains(r)) {
            assert!(r.x0 >= rules::nm("M1.b") && r.x1 <= c.width - rules::nm("M1.b"), "{r:?}");
        }
        for r in c.cell.on(sg13g2::METAL2).filter(|r| **r != c.pins.vbias) {
            let space = rules::nm("Mn.b");
            assert!(r.x0 >= space && r.x1 <= c.width - space, "{r:?}");
            assert!(r.y0 >= space && r.y1 <= c.height - space, "{r:?}");
        }
    }
}
