use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::atomic::{AtomicUsize, Ordering};

fn repo() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn openroad() -> PathBuf {
    let path = std::env::var_os("PATH").unwrap_or_default();
    std::env::split_paths(&path)
        .map(|dir| dir.join("openroad"))
        .find(|file| file.is_file())
        .expect("openroad is not on PATH")
}

/// Reads the kit LEFs, the site LEF and then `lef` into OpenROAD, and refuses any
/// ERROR or WARNING line, a non-zero exit, or a read that left nothing in the database.
fn openroad_reads(lef: &Path) -> Result<(), String> {
    static RUNS: AtomicUsize = AtomicUsize::new(0);

    // read order
    let kit = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must be set"))
        .join("ihp-sg13g2/libs.ref/sg13g2_stdcell/lef");
    let site = repo().join("lef/ipso_site.lef").canonicalize().map_err(|e| format!("site LEF: {e}"))?;
    let mut reads = vec![kit.join("sg13g2_tech.lef"), kit.join("sg13g2_stdcell.lef")];
    // The site LEF is read once only, because a second read warns that its library exists.
    if lef.canonicalize().ok().as_ref() != Some(&site) {
        reads.push(site);
    }

    // script
    let name = lef.file_stem().unwrap().to_string_lossy();
    let mut script: String = reads.iter().map(|file| format!("read_lef {{{}}}\n", file.display())).collect();
    script += &format!(
        "read_lef {{{}}}\n\
         set lib [[ord::get_db] findLib {{{name}}}]\n\
         puts \"sites and masters read: [expr {{[llength [$lib getSites]] + [llength [$lib getMasters]]}}]\"\n",
        lef.display()
    );
    let folder = std::env::temp_dir().join(format!(
        "openroad_lef_{}_{}",
        std::process::id(),
        RUNS.fetch_add(1, Ordering::Relaxed)
    ));
    std::fs::create_dir_all(&folder).map_err(|e| format!("{}: {e}", folder.display()))?;
    let script_path = folder.join("read.tcl");
    std::fs::write(&script_path, script).map_err(|e| format!("{}: {e}", script_path.display()))?;

    // run
    let output = Command::new(openroad())
        .args(["-exit", "-no_init", "-no_splash"])
        .arg(&script_path)
        .current_dir(&folder)
        .output()
        .map_err(|e| format!("openroad: {e}"))?;
    std::fs::remove_dir_all(&folder).ok();
    let text = String::from_utf8_lossy(&output.stdout).into_owned() + &String::from_utf8_lossy(&output.stderr);

    // judge
    let mut problems: Vec<String> = text
        .lines()
        .filter(|line| line.contains("ERROR") || line.contains("WARNING"))
        .map(String::from)
        .collect();
    if !output.status.success() {
        problems.push(format!("openroad exited with {}", output.status));
    }
    let started = format!("[INFO ODB-0227] LEF file: {}", lef.display());
    if !text.lines().any(|line| line == started || line.starts_with(&format!("{started}, "))) {
        problems.push(format!("no line \"{started}\""));
    }
    let counted = text
        .lines()
        .filter_map(|line| line.strip_prefix("sites and masters read: "))
        .any(|count| count.trim().parse::<usize>().is_ok_and(|n| n > 0));
    if !counted {
        problems.push("no site or macro of the file is in the database".into());
    }
    if problems.is_empty() {
        Ok(())
    } else {
        Err(format!("{}:\n{}\nopenroad output:\n{text}", lef.display(), problems.join("\n")))
    }
}

fn case(name: &str) -> PathBuf {
    repo().join("tests/cases/lef").join(name)
}

#[test]
fn every_lef_reads_in_openroad() {
    let mut files: Vec<PathBuf> = std::fs::read_dir(repo().join("lef"))
        .unwrap()
        .map(|entry| entry.unwrap().path())
        .filter(|path| path.extension().is_some_and(|ext| ext == "lef"))
        .collect();
    files.sort();
    assert!(!files.is_empty(), "no LEF under lef/");

    let failures: Vec<String> = files.iter().filter_map(|file| openroad_reads(file).err()).collect();
    assert!(failures.is_empty(), "{}", failures.join("\n\n"));
}

#[test]
fn site_class_with_no_space_is_refused() {
    let problem = openroad_reads(&case("site_class_no_space.lef")).unwrap_err();
    assert!(problem.contains("LEFPARS-1"), "{problem}");
}

#[test]
fn missing_lef_is_refused() {
    let problem = openroad_reads(&case("absent.lef")).unwrap_err();
    assert!(problem.contains("ORD-0001"), "{problem}");
}
