//! Runs ngspice decks on a number of workers, each run single-threaded in a folder of its own.

use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::{Arc, Mutex};

pub struct Job {
    pub folder: PathBuf,
    pub deck: String,
}

fn spiceinit(pdk: &Path) -> String {
    let osdi = pdk.join("libs.tech/ngspice/osdi");
    let mut init = String::from("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n");
    for model in ["psp103.osdi", "psp103_nqs.osdi"] {
        init += &format!("osdi {}\n", osdi.join(model).display());
    }
    init
}

/// Writes and runs one deck, and returns its log.
pub fn run_one(job: &Job, pdk: &Path) -> Result<String, String> {
    let here = |e: std::io::Error| format!("{}: {e}", job.folder.display());
    std::fs::create_dir_all(&job.folder).map_err(here)?;
    std::fs::write(job.folder.join(".spiceinit"), spiceinit(pdk)).map_err(here)?;
    std::fs::write(job.folder.join("deck.sp"), &job.deck).map_err(here)?;
    let log = std::fs::File::create(job.folder.join("deck.log")).map_err(here)?;
    let status = Command::new("ngspice")
        .arg("-b")
        .arg("deck.sp")
        .current_dir(&job.folder)
        .env("OMP_NUM_THREADS", "1")
        .stdout(log.try_clone().map_err(here)?)
        .stderr(log)
        .status()
        .map_err(|e| format!("ngspice: {e}"))?;
    let text = std::fs::read_to_string(job.folder.join("deck.log")).map_err(here)?;
    if !status.success() {
        return Err(format!("{}: ngspice exited with {status}", job.folder.display()));
    }
    Ok(text)
}

/// Runs every job on `workers` threads and returns the logs in job order.
pub fn run_all(jobs: Vec<Job>, workers: usize, pdk: &Path) -> Vec<Result<String, String>> {
    let count = jobs.len();
    let queue = Arc::new(Mutex::new(jobs.into_iter().enumerate().collect::<Vec<_>>()));
    let results = Arc::new(Mutex::new((0..count).map(|_| Err("not run".to_string())).collect::<Vec<_>>()));
    let handles: Vec<_> = (0..workers.max(1))
        .map(|_| {
            let queue = Arc::clone(&queue);
            let results = Arc::clone(&results);
            let pdk = pdk.to_path_buf();
            std::thread::spawn(move || loop {
                let next = queue.lock().unwrap().pop();
                let Some((i, job)) = next else { break };
                let result = run_one(&job, &pdk);
                results.lock().unwrap()[i] = result;
            })
        })
        .collect();
    for h in handles {
        h.join().expect("ngspice worker panicked");
    }
    Arc::try_unwrap(results).unwrap().into_inner().unwrap()
}

/// A hand-written schematic made runnable: the kit's sg13_lv devices are subcircuits in its ngspice
/// models, so each M line is called as an X instance.
pub fn devices_as_subcircuits(schematic: &str) -> String {
    schematic.lines().map(|l| if l.starts_with('M') { format!("X{l}\n") } else { format!("{l}\n") }).collect()
}
