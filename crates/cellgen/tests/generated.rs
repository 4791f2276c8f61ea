use std::path::{Path, PathBuf};

use cellgen::generate;
use cellgen::place::VBIAS_X;
use cellgen::profile::{self, Profile};
use cellgen::topology::{Column, Tier, Topology};
use layout::{sg13g2, Coord, Rect};

fn root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must be set"))
}

fn kit_profile() -> Profile {
    profile::read_profile(&profile::kit_gds(&root())).unwrap()
}

fn repo() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn wellbias() -> Topology {
    Topology::read(&repo().join("cells/ipso_wellbias_1/topology.toml")).unwrap()
}

fn case(name: &str) -> Topology {
    Topology::read(&repo().join("tests/cases/topology").join(name)).unwrap()
}

fn first_of(top: &Topology) -> generate::Candidate {
    generate::combinations(top)
        .unwrap()
        .iter()
        .find_map(|f| generate::build(top, &kit_profile(), f, 0).ok())
        .unwrap_or_else(|| panic!("no combination of {} could be drawn", top.cell))
}

fn first_candidate() -> generate::Candidate {
    first_of(&wellbias())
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
    let candidate = first_of(&case("good.toml"));
    assert_eq!(candidate.width, 13 * 480);
    let area_um2 = candidate.width as f64 * candidate.height as f64 / 1e6;
    assert!((area_um2 - 47.1744).abs() < 1e-9);
}

/// Runs `cellgen build` on a topology case in a scratch folder; returns whether it
/// succeeded, its message and the output folders it left.
fn build_case(case_file: &str, cell: &str, tag: &str) -> (bool, String, Vec<&'static str>) {
    let out = std::env::temp_dir().join(format!("cellgen_{tag}_{}", std::process::id()));
    let folder = out.join("cells").join(cell);
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::copy(repo().join("tests/cases/topology").join(case_file), folder.join("topology.toml")).unwrap();
    let run = std::process::Command::new(env!("CARGO_BIN_EXE_cellgen"))
        .current_dir(&out)
        .args(["--out", ".", "build", cell])
        .output()
        .unwrap();
    let message = String::from_utf8_lossy(&run.stderr).to_string();
    let written: Vec<&str> = ["build", "lef", "reports"].into_iter().filter(|d| out.join(d).exists()).collect();
    std::fs::remove_dir_all(&out).ok();
    (run.status.success(), message, written)
}

#[test]
fn malformed_topology_writes_nothing() {
    let (success, message, written) = build_case("unknown_device.toml", "ipso_case_1", "malformed");
    assert!(!success);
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
    for fingers in generate::combinations(&top).unwrap() {
        let Ok(c) = generate::build(&top, &p, &fingers, 0) else { continue };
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

#[test]
fn combinations_are_the_listed_finger_counts() {
    // two finger counts on each of MP and MN, one on the other 15 devices
    let top = case("driver_17.toml");
    assert_eq!(top.devices.len(), 17);
    assert_eq!(generate::combinations(&top).unwrap().len(), 4);
}

#[test]
fn one_combination_past_the_cap_stops_and_writes_nothing() {
    let top = case("over_cap.toml");
    let message = generate::combinations(&top).unwrap_err();
    assert!(message.contains("65 combinations") && message.contains(&generate::MAX_COMBINATIONS.to_string()), "{message}");

    let (success, stderr, written) = build_case("over_cap.toml", "ipso_wellbias_1", "over_cap");
    assert!(!success);
    assert!(stderr.contains("65 combinations"), "{stderr}");
    assert!(written.is_empty(), "written: {written:?}");
}

#[test]
fn every_pmos_sits_in_the_well_of_its_bulk_net() {
    let top = case("driver_17.toml");
    let p = kit_profile();
    let mut placed_any = false;
    for fingers in generate::combinations(&top).unwrap() {
        let Ok(placed) = generate::place(&top, &p, &fingers) else { continue };
        placed_any = true;
        let edge = placed.edge_well.expect("no edge well for the VDD-bulk PMOS");
        for (d, active) in top.devices.iter().zip(&placed.actives) {
            let in_island = active.x0 >= placed.island_well.x0 && active.x1 <= placed.island_well.x1;
            let in_edge = active.x0 >= edge;
            match (d.is_pmos(), d.b.as_str()) {
                (true, "VBIAS") => assert!(in_island && !in_edge, "{} at {active:?}", d.name),
                (true, "VDD") => assert!(in_edge && !in_island, "{} at {active:?}", d.name),
                _ => assert!(!in_island && !in_edge, "{} at {active:?}", d.name),
            }
            assert_eq!(d.column == Column::Island, d.is_pmos() && d.b == "VBIAS");
        }
    }
    assert!(placed_any);
}

#[test]
fn wide_left_strip_is_refused_with_the_vbias_message() {
    let top = case("left_strip_too_wide.toml");
    let fingers = generate::combinations(&top).unwrap().remove(0);
    let message = generate::place(&top, &kit_profile(), &fingers).unwrap_err();
    assert!(message.contains("VBIAS pin at x = 2.40 um is not over the island"), "{message}");
}

#[test]
fn driver_places_on_twenty_one_sites() {
    let top = Topology::read(&repo().join("cells/ipso_ebufn_fs_4/topology.toml")).unwrap();
    let p = kit_profile();
    let mp = top.devices.iter().position(|d| d.name == "MP").unwrap();
    let mut widths = Vec::new();
    for fingers in generate::combinations(&top).unwrap() {
        let placed = generate::place(&top, &p, &fingers).unwrap();
        assert_eq!(fingers[mp], 2);
        assert!(placed.island.1 - placed.island.0 < 2990);
        widths.push(placed.width);
    }
    assert_eq!(widths.iter().min(), Some(&(21 * 480)));
}

#[test]
fn island_past_the_nbulay_width_is_refused() {
    // four MP fingers of 1.2 um at L = 0.18 um make the island 3.16 um wide, three of 1.6 um fit
    let top = case("outer_strip.toml");
    let p = kit_profile();
    let mp = top.devices.iter().position(|d| d.name == "MP").unwrap();
    for fingers in generate::combinations(&top).unwrap() {
        match generate::place(&top, &p, &fingers) {
            Ok(placed) => assert!(fingers[mp] == 3 && placed.island.1 - placed.island.0 < 2990),
            Err(e) => assert!(fingers[mp] == 4 && e.contains("implied nBuLay"), "{e}"),
        }
    }
}

/// GatPoly inside a device's Activ.
fn gates_of(cell: &layout::Cell, active: &Rect) -> Vec<Rect> {
    cell.on(sg13g2::GATPOLY).filter_map(|p| p.intersection(active)).collect()
}

#[test]
fn thick_oxide_column_gets_one_region_with_the_kit_enclosure() {
    let top = case("thick_column.toml");
    let c = first_of(&top);
    let regions: Vec<Rect> = c.cell.on(sg13g2::THICKGATEOX).copied().collect();
    assert_eq!(regions.len(), 1, "{regions:?}");
    let region = regions[0];
    assert_eq!(c.thick_oxide, Some(region));
    let (a, cc) = (rules::nm("TGO.a"), rules::nm("TGO.c"));
    let mut tightest_activ = Coord::MAX;
    let mut tightest_gate = Coord::MAX;
    for (d, active) in top.devices.iter().zip(&c.actives) {
        let inside = |r: &Rect| (r.x0 - region.x0).min(r.y0 - region.y0).min(region.x1 - r.x1).min(region.y1 - r.y1);
        if d.is_thick() {
            tightest_activ = tightest_activ.min(inside(active));
            for gate in gates_of(&c.cell, active) {
                tightest_gate = tightest_gate.min(inside(&gate));
            }
        } else {
            assert!(active.gap(&region) >= rules::nm("TGO.b") && !active.overlaps(&region), "{} at {active:?}", d.name);
        }
    }
    // the region is drawn to the rule, so the tightest enclosure is exactly the rule
    assert_eq!(tightest_activ, a);
    assert_eq!(tightest_gate, cc);
    assert!(region.width() >= rules::nm("TGO.f") && region.height() >= rules::nm("TGO.f"));
}

#[test]
fn thin_device_too_near_the_thick_oxide_is_refused() {
    let top = case("thick_near_thin.toml");
    let fingers = generate::combinations(&top).unwrap().remove(0);
    let message = generate::place(&top, &kit_profile(), &fingers).unwrap_err();
    assert!(message.contains("device MDL: thin-oxide Activ is 0.000 um from the ThickGateOx region, less than TGO.b"), "{message}");
}

#[test]
fn cell_without_thick_oxide_draws_none() {
    let c = first_of(&case("good.toml"));
    assert_eq!(c.cell.on(sg13g2::THICKGATEOX).count(), 0);
    assert_eq!(c.thick_oxide, None);
}

/// Whether a device's gates run horizontally: the GatPoly over its Activ crosses it in x
/// and ends inside it in y.
fn horizontal(c: &generate::Candidate, k: usize) -> bool {
    let active = c.actives[k];
    let poly: Vec<Rect> = c.cell.on(sg13g2::GATPOLY).filter(|p| p.overlaps(&active)).copied().collect();
    assert!(!poly.is_empty());
    poly.iter().all(|p| p.x0 < active.x0 && p.x1 > active.x1 && p.y0 >= active.y0 && p.y1 <= active.y1)
}

#[test]
fn long_channel_device_is_a_horizontal_stack() {
    let top = wellbias();
    let c = first_of(&top);
    for name in ["MD", "MDH", "MC"] {
        let k = top.devices.iter().position(|d| d.name == name).unwrap();
        assert!(horizontal(&c, k), "{name} is drawn with vertical gates");
        let gates = gates_of(&c.cell, &c.actives[k]);
        assert_eq!(gates.iter().map(|g| g.height()).sum::<Coord>(), top.devices[k].l);
    }
    // MDH sits under the VDD rail with its gate centred on it
    let k = top.devices.iter().position(|d| d.tier == Tier::Rail).unwrap();
    let gate = gates_of(&c.cell, &c.actives[k])[0];
    assert_eq!((gate.y0 + gate.y1) / 2, 3780);
}

#[test]
fn left_gate_turns_horizontal_one_step_past_the_room() {
    let at = first_of(&case("left_gate_at_room.toml"));
    let past = first_of(&case("left_gate_past_room.toml"));
    let k = 2;
    assert!(!horizontal(&at, k));
    assert_eq!(at.actives[k].width(), rules::nm("NW.b1") - 2 * rules::nm("NW.d"));
    assert!(horizontal(&past, k));
}

#[test]
fn outer_strip_stacks_above_the_inner_one_with_the_tie_beside_it() {
    let top = case("outer_strip.toml");
    let p = kit_profile();
    let fingers = generate::combinations(&top).unwrap().into_iter().find(|f| generate::place(&top, &p, f).is_ok()).unwrap();
    let placed = generate::place(&top, &p, &fingers).unwrap();
    let active = |name: &str| placed.actives[top.devices.iter().position(|d| d.name == name).unwrap()];
    let mkp = active("MKP");
    for inner in ["MNAP", "MNEP", "MTP", "MPK"] {
        assert!(mkp.y0 >= active(inner).y1 + rules::nm("Act.b"), "MKP {mkp:?} against {inner} {:?}", active(inner));
    }
    let well = placed.island_well;
    let tie: Vec<Rect> = placed
        .shapes
        .iter()
        .filter(|s| s.layer == cellgen::device::NTAP && s.rect.x0 >= well.x0 && s.rect.x1 <= well.x1)
        .map(|s| s.rect)
        .collect();
    assert_eq!(tie.len(), 1, "{tie:?}");
    let tie = tie[0];
    assert!(tie.y1 + rules::nm("NW.e") <= well.y1);
    assert!(tie.y0 < mkp.y1 && tie.y1 > mkp.y0, "the tie {tie:?} is not beside MKP {mkp:?}");
    assert!(tie.gap(&mkp) >= rules::nm("Act.b"));
    assert!(tie.width() >= 2 * rules::nm("Cnt.c") + 2 * rules::nm("Cnt.a") + rules::nm("Cnt.b"));
}

#[test]
fn outer_strip_without_an_inner_one_is_refused() {
    let top = case("outer_without_inner.toml");
    let fingers = generate::combinations(&top).unwrap().remove(0);
    let message = generate::place(&top, &kit_profile(), &fingers).unwrap_err();
    assert!(message.contains("island.upper.outer: an outer strip needs an inner one in its tier"), "{message}");
}
