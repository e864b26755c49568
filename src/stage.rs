// ---------------------------------------------------------------------------
// stage.rs               Staging folder of a job, published in one step
// ---------------------------------------------------------------------------

use std::fs;
use std::os::unix::fs::symlink;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicU64, Ordering};
use std::time::{SystemTime, UNIX_EPOCH};

use crate::error::IoPath;
use crate::spice::stop;
use crate::{fail, Result};

/// seen through build/current
pub const OUTPUTS: [&str; 3] = ["lib", "reports", "tables"];

/// A job writes under build/stage/ID/. Publishing renames that folder to
/// build/published/ID/ and then swaps the link build/current to it, so readers
/// of build/lib, build/tables and build/reports see one job's set or the last.
pub struct Stage {
    pub id: String,
    pub root: PathBuf,
    build: PathBuf,
    published: bool,
    /// held while the job lives, so a later job can tell a stale stage from a live one
    owner: fs::File,
    owner_path: PathBuf,
}

fn job_id() -> String {
    static SERIAL: AtomicU64 = AtomicU64::new(0);
    let nanos = SystemTime::now().duration_since(UNIX_EPOCH).map(|d| d.as_nanos()).unwrap_or(0);
    format!("{}-{nanos}-{}", std::process::id(), SERIAL.fetch_add(1, Ordering::Relaxed))
}

impl Stage {
    pub fn new(build: &Path) -> Result<Stage> {
        let build = std::path::absolute(build).at(build)?;
        let folder = build.join("stage");
        fs::create_dir_all(&folder).at(&folder)?;
        remove_stale(&folder)?;
        let id = job_id();
        let owner_path = folder.join(format!("{id}.lock"));
        let owner = fs::File::create(&owner_path).at(&owner_path)?;
        owner.lock().at(&owner_path)?;
        let root = folder.join(&id);
        // removed on a stop
        stop::remove_on_stop(&root);
        stop::remove_on_stop(&owner_path);
        fs::create_dir_all(&root).at(&root)?;
        for name in OUTPUTS {
            fs::create_dir_all(root.join(name)).at(&root.join(name))?;
        }
        Ok(Stage { id, root, build, published: false, owner, owner_path })
    }

    pub fn path(&self, output: &str) -> PathBuf {
        self.root.join(output)
    }

    /// Publishes the staged set. The publish lock keeps a second job from
    /// removing this set between its rename and the swap of `current`.
    pub fn publish(mut self) -> Result<PathBuf> {
        let lock_path = self.build.join("publish.lock");
        let lock = fs::File::create(&lock_path).at(&lock_path)?;
        lock.lock().at(&lock_path)?;

        for name in OUTPUTS {
            link_output(&self.build, name)?;
        }
        let folder = self.build.join("published");
        fs::create_dir_all(&folder).at(&folder)?;
        let target = folder.join(&self.id);
        fs::rename(&self.root, &target).at(&target)?;
        self.published = true;
        stop::forget(&self.root);

        // atomic swap of `current`
        let current = self.build.join("current");
        let temporary = self.build.join(format!(".current.{}", self.id));
        let _ = fs::remove_file(&temporary);
        symlink(Path::new("published").join(&self.id), &temporary).at(&temporary)?;
        fs::rename(&temporary, &current).at(&current)?;

        // older sets are no longer reachable
        for entry in fs::read_dir(&folder).at(&folder)? {
            let entry = entry.at(&folder)?;
            if entry.file_name() != self.id.as_str() {
                fs::remove_dir_all(entry.path()).at(&entry.path())?;
            }
        }
        Ok(target)
    }
}

/// build/NAME is a link to current/NAME; a folder left there by an older
/// layout is replaced.
fn link_output(build: &Path, name: &str) -> Result<()> {
    let path = build.join(name);
    let wanted = Path::new("current").join(name);
    match fs::symlink_metadata(&path) {
        Ok(meta) if meta.file_type().is_symlink() => {
            if fs::read_link(&path).at(&path)? == wanted {
                return Ok(());
            }
            fs::remove_file(&path).at(&path)?;
        }
        Ok(meta) if meta.is_dir() => fs::remove_dir_all(&path).at(&path)?,
        Ok(_) => fail!("{}: neither a folder nor a link, so it is left as it is", path.display()),
        Err(_) => {}
    }
    let temporary = build.join(format!(".{name}.link"));
    let _ = fs::remove_file(&temporary);
    symlink(&wanted, &temporary).at(&temporary)?;
    fs::rename(&temporary, &path).at(&path)
}

/// Stages whose job is gone: their lock file can be taken. A job killed
/// outright leaves its stage behind, and the next job on the folder removes it.
fn remove_stale(folder: &Path) -> Result<()> {
    for entry in fs::read_dir(folder).at(folder)? {
        let path = entry.at(folder)?.path();
        if path.extension().is_none_or(|e| e != "lock") {
            continue;
        }
        let Ok(file) = fs::File::open(&path) else { continue };
        if file.try_lock().is_ok() {
            let stage = path.with_extension("");
            if stage.exists() {
                fs::remove_dir_all(&stage).at(&stage)?;
            }
            fs::remove_file(&path).at(&path)?;
        }
    }
    Ok(())
}

impl Drop for Stage {
    fn drop(&mut self) {
        if !self.published {
            let _ = fs::remove_dir_all(&self.root);
        }
        let _ = self.owner.unlock();
        let _ = fs::remove_file(&self.owner_path);
        stop::forget(&self.root);
        stop::forget(&self.owner_path);
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn build(name: &str) -> PathBuf {
        let dir = std::env::temp_dir().join("swank-stage-tests").join(format!("{name}-{}", std::process::id()));
        let _ = fs::remove_dir_all(&dir);
        fs::create_dir_all(&dir).unwrap();
        dir
    }

    fn stage_with(build: &Path, text: &str) -> Stage {
        let stage = Stage::new(build).unwrap();
        for name in OUTPUTS {
            fs::write(stage.path(name).join("mark.txt"), format!("{name} {text}")).unwrap();
        }
        stage
    }

    fn read(build: &Path, name: &str) -> String {
        fs::read_to_string(build.join(name).join("mark.txt")).unwrap()
    }

    #[test]
    fn published_set_replaces_the_last_as_a_whole() {
        let build = build("whole");
        stage_with(&build, "first").publish().unwrap();
        assert_eq!(read(&build, "lib"), "lib first");
        let second = stage_with(&build, "second");
        // staged set not yet seen
        assert_eq!(read(&build, "tables"), "tables first");
        second.publish().unwrap();
        for name in OUTPUTS {
            assert_eq!(read(&build, name), format!("{name} second"));
        }
        assert_eq!(fs::read_dir(build.join("published")).unwrap().count(), 1);
        assert_eq!(fs::read_dir(build.join("stage")).unwrap().count(), 0);
    }

    #[test]
    fn dropped_stage_leaves_nothing_and_keeps_the_last_set() {
        let build = build("dropped");
        stage_with(&build, "first").publish().unwrap();
        drop(stage_with(&build, "failed"));
        assert_eq!(fs::read_dir(build.join("stage")).unwrap().count(), 0);
        for name in OUTPUTS {
            assert_eq!(read(&build, name), format!("{name} first"));
        }
    }

    #[test]
    fn stale_stage_is_removed_and_a_live_one_kept() {
        let build = build("stale");
        let live = stage_with(&build, "live");
        // stage of a killed job
        let stale = build.join("stage").join("1-2-3");
        fs::create_dir_all(&stale).unwrap();
        fs::write(build.join("stage").join("1-2-3.lock"), "").unwrap();
        let next = stage_with(&build, "next");
        assert!(!stale.exists() && !build.join("stage/1-2-3.lock").exists());
        assert!(live.root.exists() && next.root.exists());
        drop((live, next));
        assert!(entries_of(&build.join("stage")).is_empty());
    }

    fn entries_of(folder: &Path) -> Vec<String> {
        fs::read_dir(folder).unwrap().map(|e| e.unwrap().file_name().into_string().unwrap()).collect()
    }

    #[test]
    fn older_layout_folder_is_replaced_by_the_link() {
        let build = build("older");
        fs::create_dir_all(build.join("lib/hd")).unwrap();
        fs::write(build.join("lib/hd/old.lib"), "old").unwrap();
        stage_with(&build, "new").publish().unwrap();
        assert!(fs::symlink_metadata(build.join("lib")).unwrap().file_type().is_symlink());
        assert_eq!(read(&build, "lib"), "lib new");
    }

    #[test]
    fn a_file_in_place_of_an_output_fails_naming_it() {
        let build = build("file");
        fs::write(build.join("tables"), "not a folder").unwrap();
        let error = stage_with(&build, "new").publish().unwrap_err();
        assert!(error.message.contains("tables"), "{error}");
        assert!(!build.join("current").exists());
        assert_eq!(fs::read_dir(build.join("stage")).unwrap().count(), 0);
    }
}
