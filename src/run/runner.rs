use anyhow::{Context, Result, anyhow, bail};
use sha2::{Digest, Sha256};
use std::collections::BTreeMap;
use std::io::IsTerminal;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::Mutex;
use std::sync::atomic::{AtomicUsize, Ordering};

pub type Figures = BTreeMap<String, f64>;

/// Every run folder's .spiceinit. The kit's spinit sets HSPICE compatibility, and so does the
/// sign-off's: without it an hdll a21oi_2 delay at ss_n40C_1v44 came out 8.6 % faster.
pub const SPICEINIT: &str = "set num_threads=1\nset ngbehavior=hsa\n";

#[derive(Debug, Clone)]
pub struct Job {
    pub label: String,
    pub deck: String,
    pub expected: Vec<String>,
    pub transients: usize,
}

#[derive(Debug, Default)]
pub struct Tally {
    pub transients: AtomicUsize,
    pub cached_transients: AtomicUsize,
    pub runs: AtomicUsize,
    pub cache_hits: AtomicUsize,
}

pub struct Runner {
    pub build: PathBuf,
    pub workers: usize,
    key: String,
    pub tally: Tally,
}

impl Runner {
    /// `models` are the model files reached from the corner's includes with the SHA-256 of each;
    /// they and the ngspice version enter every cache key.
    pub fn new(build: &Path, workers: usize, models: &[(String, String)]) -> Result<Runner> {
        if workers == 0 {
            bail!("no worker to run ngspice: give at least one");
        }
        let version = ngspice_version()?;
        let mut key = format!("{version}\n{SPICEINIT}");
        for (file, hash) in models {
            key.push_str(&format!("\n{file} {hash}"));
        }
        Ok(Runner { build: build.to_path_buf(), workers, key, tally: Tally::default() })
    }

    pub fn hash(&self, deck: &str) -> String {
        let mut hasher = Sha256::new();
        hasher.update(deck.as_bytes());
        hasher.update(b"\0");
        hasher.update(self.key.as_bytes());
        hasher.finalize().iter().map(|b| format!("{b:02x}")).collect()
    }

    /// Runs every job, one ngspice process per worker, and returns their figures in order.
    /// The first failing job fails the whole call once all workers have stopped.
    pub fn run_all(&self, jobs: &[Job]) -> Result<Vec<Figures>> {
        Ok(self.run_all_timed(jobs)?.into_iter().map(|(figures, _)| figures).collect())
    }

    /// As run_all, with each job's wall time in seconds (near zero from the cache).
    pub fn run_all_timed(&self, jobs: &[Job]) -> Result<Vec<(Figures, f64)>> {
        let cache = self.build.join("cache");
        std::fs::create_dir_all(&cache)?;
        let next = AtomicUsize::new(0);
        let results: Mutex<Vec<Option<(Result<Figures>, f64)>>> = Mutex::new((0..jobs.len()).map(|_| None).collect());
        let failed = std::sync::atomic::AtomicBool::new(false);
        let progress = Progress::new(jobs.len());

        std::thread::scope(|scope| {
            for worker in 0..self.workers.min(jobs.len().max(1)) {
                let (next, results, failed, progress, cache) = (&next, &results, &failed, &progress, &cache);
                scope.spawn(move || {
                    let folder = self.build.join("run").join(format!("worker{worker}"));
                    loop {
                        if failed.load(Ordering::SeqCst) {
                            break;
                        }
                        let index = next.fetch_add(1, Ordering::SeqCst);
                        if index >= jobs.len() {
                            break;
                        }
                        let started = std::time::Instant::now();
                        let outcome = self.run_one(&jobs[index], &folder, cache);
                        if outcome.is_err() {
                            failed.store(true, Ordering::SeqCst);
                        }
                        let seconds = started.elapsed().as_secs_f64();
                        progress.step(&jobs[index].label, seconds);
                        results.lock().unwrap()[index] = Some((outcome, seconds));
                    }
                });
            }
        });
        progress.finish();

        let mut figures = Vec::with_capacity(jobs.len());
        for (index, result) in results.into_inner().unwrap().into_iter().enumerate() {
            match result {
                Some((Ok(f), seconds)) => figures.push((f, seconds)),
                Some((Err(e), _)) => return Err(e.context(format!("run {}", jobs[index].label))),
                None => bail!("run {} did not start because an earlier run failed", jobs[index].label),
            }
        }
        Ok(figures)
    }

    fn run_one(&self, job: &Job, folder: &Path, cache: &Path) -> Result<Figures> {
        let hash = self.hash(&job.deck);
        let cached = cache.join(format!("{hash}.txt"));
        if let Ok(text) = std::fs::read_to_string(&cached) {
            if let Ok(figures) = parse_figures(&text, &job.expected) {
                self.tally.cache_hits.fetch_add(1, Ordering::Relaxed);
                self.tally.cached_transients.fetch_add(job.transients, Ordering::Relaxed);
                return Ok(figures);
            }
        }

        std::fs::create_dir_all(folder)?;
        std::fs::write(folder.join(".spiceinit"), SPICEINIT)?;
        let deck = folder.join("deck.sp");
        std::fs::write(&deck, &job.deck)?;
        let output = Command::new("ngspice")
            .arg("-b")
            .arg("deck.sp")
            .current_dir(folder)
            .env("OMP_NUM_THREADS", "1")
            .output()
            .context("starting ngspice")?;
        let stdout = String::from_utf8_lossy(&output.stdout);
        let stderr = String::from_utf8_lossy(&output.stderr);
        std::fs::write(folder.join("run.log"), format!("{stdout}\n{stderr}"))?;
        self.tally.runs.fetch_add(1, Ordering::Relaxed);
        self.tally.transients.fetch_add(job.transients, Ordering::Relaxed);

        if !output.status.success() {
            bail!("ngspice exited with {} (log in {})", output.status, folder.join("run.log").display());
        }
        if let Some(line) = error_line(&stdout).or_else(|| error_line(&stderr)) {
            bail!("ngspice reported: {line} (log in {})", folder.join("run.log").display());
        }
        let figures = parse_figures(&stdout, &job.expected)
            .with_context(|| format!("log in {}", folder.join("run.log").display()))?;
        let mut text = String::new();
        for (name, value) in &figures {
            text.push_str(&format!("{name} = {value:e}\n"));
        }
        let partial = cache.join(format!("{hash}.part"));
        std::fs::write(&partial, text)?;
        std::fs::rename(&partial, &cached)?;
        Ok(figures)
    }
}

fn error_line(text: &str) -> Option<String> {
    text.lines()
        .find(|line| {
            let lower = line.to_ascii_lowercase();
            lower.starts_with("error") || lower.contains(" error:") || lower.contains("failed") || lower.contains("not found")
        })
        .map(|line| line.trim().to_string())
}

/// Takes `name = value` lines. Every expected name must be there exactly once with a finite number.
pub fn parse_figures(text: &str, expected: &[String]) -> Result<Figures> {
    let mut found: Figures = BTreeMap::new();
    for line in text.lines() {
        let Some((name, value)) = line.split_once(" = ") else { continue };
        let name = name.trim();
        if !expected.iter().any(|e| e == name) {
            continue;
        }
        let value: f64 = value
            .trim()
            .parse()
            .map_err(|_| anyhow!("figure {name} is not a number: {:?}", value.trim()))?;
        if !value.is_finite() {
            bail!("figure {name} is {value}");
        }
        if found.insert(name.to_string(), value).is_some() {
            bail!("figure {name} printed twice");
        }
    }
    let missing: Vec<&String> = expected.iter().filter(|e| !found.contains_key(e.as_str())).collect();
    if !missing.is_empty() {
        bail!("{} of {} figures missing, first {}", missing.len(), expected.len(), missing[0]);
    }
    Ok(found)
}

pub fn ngspice_version() -> Result<String> {
    let output = Command::new("ngspice").arg("-v").output().context("ngspice is not on PATH")?;
    let text = String::from_utf8_lossy(&output.stdout);
    text.lines()
        .find(|line| line.contains("ngspice-"))
        .map(|line| line.trim().to_string())
        .ok_or_else(|| anyhow!("ngspice -v printed no version"))
}

/// User and system time of finished child processes, in seconds, from /proc.
pub fn children_cpu_seconds() -> Result<f64> {
    let stat = std::fs::read_to_string("/proc/self/stat")?;
    let after = stat.rsplit_once(')').ok_or_else(|| anyhow!("garbled /proc/self/stat"))?.1;
    let fields: Vec<&str> = after.split_whitespace().collect();
    // fields after the command name start at field 3, so cutime (16) and cstime (17) sit at 13 and 14
    let user: f64 = fields.get(13).ok_or_else(|| anyhow!("short /proc/self/stat"))?.parse()?;
    let system: f64 = fields.get(14).ok_or_else(|| anyhow!("short /proc/self/stat"))?.parse()?;
    Ok((user + system) / 100.0)
}

struct Progress {
    bar: Option<indicatif::ProgressBar>,
    total: usize,
    done: AtomicUsize,
}

impl Progress {
    fn new(total: usize) -> Progress {
        let bar = std::io::stderr().is_terminal().then(|| indicatif::ProgressBar::new(total as u64));
        Progress { bar, total, done: AtomicUsize::new(0) }
    }

    fn step(&self, label: &str, seconds: f64) {
        let done = self.done.fetch_add(1, Ordering::SeqCst) + 1;
        match &self.bar {
            Some(bar) => bar.inc(1),
            None => eprintln!("[{done}/{}] {label} ({seconds:.1} s)", self.total),
        }
    }

    fn finish(&self) {
        if let Some(bar) = &self.bar {
            bar.finish_and_clear();
        }
    }
}

/// The commit a run starts from, as later edits to the tree do not change the binary.
pub fn commit() -> String {
    std::process::Command::new("git")
        .args(["describe", "--always", "--dirty"])
        .output()
        .ok()
        .map(|o| String::from_utf8_lossy(&o.stdout).trim().to_string())
        .filter(|c| !c.is_empty())
        .unwrap_or_else(|| "unknown".to_string())
}

pub fn workers_or_cores(workers: Option<usize>) -> usize {
    workers.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|s| s.to_string()).collect()
    }

    #[test]
    fn figures_are_taken_by_name() {
        let text = "d1 = 1.5e-10 targ= 2e-10\ndelay_0 = 1.5e-10\nleak = 3.2E-9\n";
        let figures = parse_figures(text, &names(&["delay_0", "leak"])).unwrap();
        assert_eq!(figures["delay_0"], 1.5e-10);
        assert_eq!(figures["leak"], 3.2e-9);
    }

    #[test]
    fn missing_garbled_and_repeated_figures_fail() {
        assert!(parse_figures("delay_0 = 1e-10\n", &names(&["delay_0", "delay_1"])).is_err());
        assert!(parse_figures("delay_0 = abc\n", &names(&["delay_0"])).is_err());
        assert!(parse_figures("delay_0 = 1e-10\ndelay_0 = 2e-10\n", &names(&["delay_0"])).is_err());
        assert!(parse_figures("delay_0 = nan\n", &names(&["delay_0"])).is_err());
        assert!(parse_figures("", &names(&["delay_0"])).is_err());
    }

    #[test]
    fn error_lines_are_found() {
        assert!(error_line("Error: could not find a valid modelname\n").is_some());
        assert!(error_line("meas tran d1 failed!\n").is_some());
        assert!(error_line("Circuit: fogline\nd1 = 1e-10\n").is_none());
    }

    #[test]
    fn a_same_size_edit_to_a_nested_model_misses_the_cache() {
        use crate::kit::{included_files, sha256};
        let dir = std::env::temp_dir().join(format!("fogline-models-{}", std::process::id()));
        std::fs::create_dir_all(dir.join("corner")).unwrap();
        std::fs::write(dir.join("top.spice"), ".include \"corner/middle.spice\"\n").unwrap();
        std::fs::write(dir.join("corner/middle.spice"), "* middle\n.INCLUDE ../leaf.spice\n.include ../leaf.spice\n").unwrap();
        std::fs::write(dir.join("leaf.spice"), ".param sw_vth0=0.0\n").unwrap();
        let lines = vec![format!(".include {}", dir.join("top.spice").display())];
        let reached = included_files(&lines).unwrap();
        let names: Vec<String> = reached.iter().map(|(p, _)| p.strip_prefix(&dir).unwrap().display().to_string()).collect();
        assert_eq!(names, ["top.spice", "corner/middle.spice", "corner/../leaf.spice"]);
        let key = || {
            let models: Vec<(String, String)> =
                included_files(&lines).unwrap().iter().map(|(p, bytes)| (p.display().to_string(), sha256(bytes))).collect();
            Runner::new(&dir, 1, &models).unwrap().hash("deck")
        };
        let before = key();
        assert_eq!(key(), before);
        // the same bytes but one, two includes down
        std::fs::write(dir.join("leaf.spice"), ".param sw_vth0=0.3\n").unwrap();
        assert_ne!(key(), before);
        // an include that reaches nothing fails, and so does a runner without workers
        std::fs::write(dir.join("leaf.spice"), ".include gone.spice\n").unwrap();
        assert!(included_files(&lines).is_err());
        assert!(Runner::new(&dir, 0, &[]).is_err());
        std::fs::remove_dir_all(&dir).ok();
    }
}
