// ---------------------------------------------------------------------------
// cache.rs               Run results keyed by deck, includes and ngspice
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, HashMap};
use std::fmt::Write as _;
use std::fs;
use std::io::Write as _;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicU64, Ordering};
use std::sync::{Mutex, OnceLock};

use sha2::{Digest, Sha256};

use crate::{fail, Error, Result};

// ---------------------------------------------------------------------------
// Keys
// ---------------------------------------------------------------------------

pub type FileDigest = [u8; 32];

fn digest_memo() -> &'static Mutex<HashMap<PathBuf, FileDigest>> {
    static MEMO: OnceLock<Mutex<HashMap<PathBuf, FileDigest>>> = OnceLock::new();
    MEMO.get_or_init(|| Mutex::new(HashMap::new()))
}

pub fn digest_bytes(bytes: &[u8]) -> FileDigest {
    Sha256::digest(bytes).into()
}

/// Digests are taken once a process, because the model files are large. A file
/// changed while the process runs keeps its first digest.
pub fn file_digest(path: &Path) -> Result<FileDigest> {
    if let Some(digest) = digest_memo().lock().unwrap().get(path) {
        return Ok(*digest);
    }
    let bytes = fs::read(path).map_err(|e| Error::new(format!("included file {}: {e}", path.display())))?;
    let digest = digest_bytes(&bytes);
    digest_memo().lock().unwrap().insert(path.to_path_buf(), digest);
    Ok(digest)
}

pub fn hex(bytes: &[u8]) -> String {
    let mut out = String::with_capacity(bytes.len() * 2);
    for byte in bytes {
        write!(out, "{byte:02x}").unwrap();
    }
    out
}

fn hash_field(hasher: &mut Sha256, label: &str, bytes: &[u8]) {
    hasher.update(label.as_bytes());
    hasher.update((bytes.len() as u64).to_le_bytes());
    hasher.update(bytes);
}

/// Each part is length-prefixed so that no two different inputs share a stream.
pub fn key_from_parts(text: &str, includes: &[(String, FileDigest)], version_line: &str) -> String {
    let mut hasher = Sha256::new();
    hash_field(&mut hasher, "deck", text.as_bytes());
    hash_field(&mut hasher, "includes", &(includes.len() as u64).to_le_bytes());
    for (path, digest) in includes {
        hash_field(&mut hasher, "path", path.as_bytes());
        hash_field(&mut hasher, "digest", digest);
    }
    hash_field(&mut hasher, "ngspice", version_line.as_bytes());
    hex(&hasher.finalize())
}

pub fn key(text: &str, includes: &[PathBuf], version_line: &str) -> Result<String> {
    let mut parts = Vec::with_capacity(includes.len());
    for path in includes {
        let shown = path.to_str().ok_or_else(|| Error::new(format!("included file {} is not UTF-8", path.display())))?;
        parts.push((shown.to_string(), file_digest(path)?));
    }
    Ok(key_from_parts(text, &parts, version_line))
}

// ---------------------------------------------------------------------------
// Entries
// ---------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct Entry {
    pub key: String,
    pub deck: String,
    pub figures: BTreeMap<String, f64>,
    pub ngspice_seconds: f64,
}

/// Header lines use a colon and figures use `=`, so a figure can never be
/// read as a header. The closing check line is a digest of every line above.
pub fn format_entry(entry: &Entry) -> String {
    let mut body = String::new();
    writeln!(body, "key: {}", entry.key).unwrap();
    writeln!(body, "deck: {}", entry.deck).unwrap();
    writeln!(body, "ngspice_seconds: {:e}", entry.ngspice_seconds).unwrap();
    for (name, value) in &entry.figures {
        writeln!(body, "{name} = {value:e}").unwrap();
    }
    let check = hex(&digest_bytes(body.as_bytes()));
    writeln!(body, "check: {check}").unwrap();
    body
}

fn parse_number(text: &str, what: &str) -> Result<f64> {
    match text.trim().parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value),
        _ => fail!("{what}: {text:?} is not a finite number"),
    }
}

pub fn parse_entry(text: &str, key: &str, figures: &[String]) -> Result<Entry> {
    let Some(check_at) = text.rfind("check: ") else { fail!("no check line") };
    let (body, check_line) = text.split_at(check_at);
    let check = check_line.strip_prefix("check: ").unwrap_or("");
    if check.strip_suffix('\n') != Some(hex(&digest_bytes(body.as_bytes())).as_str()) {
        fail!("check line does not match the content");
    }

    let mut lines = body.lines();
    let stored_key = lines.next().and_then(|l| l.strip_prefix("key: ")).unwrap_or("");
    if stored_key != key {
        fail!("key line {stored_key:?} is not {key}");
    }
    let Some(deck) = lines.next().and_then(|l| l.strip_prefix("deck: ")) else { fail!("no deck line") };
    let Some(seconds) = lines.next().and_then(|l| l.strip_prefix("ngspice_seconds: ")) else {
        fail!("no ngspice_seconds line")
    };
    let ngspice_seconds = parse_number(seconds, "ngspice_seconds")?;

    let mut stored = BTreeMap::new();
    for line in lines {
        let Some((name, value)) = line.split_once(" = ") else { fail!("unparsed line {line:?}") };
        let value = parse_number(value, name)?;
        if stored.insert(name.to_string(), value).is_some() {
            fail!("figure {name} stored twice");
        }
    }
    for figure in figures {
        if !stored.contains_key(figure) {
            fail!("figure {figure} missing");
        }
    }
    Ok(Entry { key: key.to_string(), deck: deck.to_string(), figures: stored, ngspice_seconds })
}

// ---------------------------------------------------------------------------
// Store
// ---------------------------------------------------------------------------

pub struct Cache {
    pub dir: PathBuf,
}

impl Cache {
    pub fn new(dir: &Path) -> Result<Cache> {
        fs::create_dir_all(dir).map_err(|e| Error::new(format!("cache folder {}: {e}", dir.display())))?;
        Ok(Cache { dir: dir.to_path_buf() })
    }

    pub fn path(&self, key: &str) -> PathBuf {
        self.dir.join(format!("{key}.txt"))
    }

    /// bad entries count as absent
    pub fn load(&self, key: &str, figures: &[String]) -> Option<Entry> {
        let text = fs::read_to_string(self.path(key)).ok()?;
        parse_entry(&text, key, figures).ok()
    }

    /// Written under a temporary name in the same folder and renamed, so a
    /// stopped process leaves either the whole entry or none.
    pub fn store(&self, entry: &Entry) -> Result<()> {
        static SERIAL: AtomicU64 = AtomicU64::new(0);
        let serial = SERIAL.fetch_add(1, Ordering::Relaxed);
        let temporary = self.dir.join(format!(".{}.{}.{serial}.tmp", entry.key, std::process::id()));
        let target = self.path(&entry.key);
        let written = (|| -> std::io::Result<()> {
            let mut file = fs::File::create(&temporary)?;
            file.write_all(format_entry(entry).as_bytes())?;
            file.sync_all()?;
            fs::rename(&temporary, &target)
        })();
        if let Err(error) = written {
            let _ = fs::remove_file(&temporary);
            fail!("cache entry {}: {error}", target.display());
        }
        Ok(())
    }
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const VERSION: &str = "** ngspice-45 : Circuit level simulation program";

    fn scratch(name: &str) -> PathBuf {
        let dir = std::env::temp_dir().join("swank-cache-tests").join(format!("{name}-{}", std::process::id()));
        let _ = fs::remove_dir_all(&dir);
        fs::create_dir_all(&dir).unwrap();
        dir
    }

    fn entry() -> Entry {
        let mut figures = BTreeMap::new();
        figures.insert("tdelay".to_string(), 6.931471e-10);
        figures.insert("tslew".to_string(), -1.25e-3);
        Entry { key: "ab".repeat(32), deck: "selftest rc".to_string(), figures, ngspice_seconds: 0.0625 }
    }

    fn declared() -> Vec<String> {
        vec!["tdelay".to_string(), "tslew".to_string()]
    }

    #[test]
    fn key_changes_with_deck_text() {
        let a = key_from_parts("t\n.end\n", &[], VERSION);
        let b = key_from_parts("t\n\n.end\n", &[], VERSION);
        assert_ne!(a, b);
        assert_eq!(a, key_from_parts("t\n.end\n", &[], VERSION));
        assert_eq!(a.len(), 64);
    }

    #[test]
    fn key_changes_with_included_content() {
        let dir = scratch("content");
        let first = dir.join("first.lib");
        let second = dir.join("second.lib");
        fs::write(&first, "model a\n").unwrap();
        fs::write(&second, "model b\n").unwrap();
        let path = "/opt/models.lib".to_string();
        let a = key_from_parts("t\n.end\n", &[(path.clone(), file_digest(&first).unwrap())], VERSION);
        let b = key_from_parts("t\n.end\n", &[(path, file_digest(&second).unwrap())], VERSION);
        assert_ne!(a, b);
    }

    #[test]
    fn key_changes_with_included_path_and_count() {
        let digest = digest_bytes(b"model");
        let one = key_from_parts("t\n.end\n", &[("a.lib".to_string(), digest)], VERSION);
        let other = key_from_parts("t\n.end\n", &[("b.lib".to_string(), digest)], VERSION);
        let two = key_from_parts("t\n.end\n", &[("a.lib".to_string(), digest), ("a.lib".to_string(), digest)], VERSION);
        let none = key_from_parts("t\n.end\n", &[], VERSION);
        assert_ne!(one, other);
        assert_ne!(one, two);
        assert_ne!(one, none);
    }

    #[test]
    fn key_changes_with_version_line() {
        let a = key_from_parts("t\n.end\n", &[], VERSION);
        let b = key_from_parts("t\n.end\n", &[], "** ngspice-44 : Circuit level simulation program");
        assert_ne!(a, b);
    }

    #[test]
    fn key_reads_included_files() {
        let dir = scratch("read");
        let model = dir.join("model.lib");
        fs::write(&model, "model a\n").unwrap();
        let expected = key_from_parts(
            "t\n.end\n",
            &[(model.to_str().unwrap().to_string(), digest_bytes(b"model a\n"))],
            VERSION,
        );
        assert_eq!(key("t\n.end\n", std::slice::from_ref(&model), VERSION).unwrap(), expected);

        // memoised first digest
        fs::write(&model, "model changed\n").unwrap();
        assert_eq!(key("t\n.end\n", &[model], VERSION).unwrap(), expected);
    }

    #[test]
    fn missing_include_fails() {
        let dir = scratch("missing");
        let error = key("t\n.end\n", &[dir.join("absent.lib")], VERSION).unwrap_err();
        assert!(error.message.contains("absent.lib"), "{error}");
    }

    #[test]
    fn entry_round_trip() {
        let entry = entry();
        let parsed = parse_entry(&format_entry(&entry), &entry.key, &declared()).unwrap();
        assert_eq!(parsed, entry);
    }

    #[test]
    fn store_and_load_leave_no_temporary_file() {
        let cache = Cache::new(&scratch("store")).unwrap();
        let entry = entry();
        cache.store(&entry).unwrap();
        cache.store(&entry).unwrap();
        let names: Vec<String> =
            fs::read_dir(&cache.dir).unwrap().map(|e| e.unwrap().file_name().into_string().unwrap()).collect();
        assert_eq!(names, vec![format!("{}.txt", entry.key)]);
        assert_eq!(cache.load(&entry.key, &declared()), Some(entry));
    }

    #[test]
    fn absent_entry_loads_as_none() {
        let cache = Cache::new(&scratch("absent")).unwrap();
        assert_eq!(cache.load(&"cd".repeat(32), &declared()), None);
    }

    #[test]
    fn truncated_entry_is_rejected() {
        let entry = entry();
        let text = format_entry(&entry);
        for cut in 1..text.len() {
            assert!(parse_entry(&text[..cut], &entry.key, &declared()).is_err(), "cut at {cut}");
        }
    }

    #[test]
    fn garbled_entry_is_rejected() {
        let entry = entry();
        let text = format_entry(&entry);
        let garbled = text.replace("6.931471e-10", "6.931472e-10");
        assert_ne!(garbled, text);
        assert!(parse_entry(&garbled, &entry.key, &declared()).unwrap_err().message.contains("check line"));
    }

    #[test]
    fn wrong_key_is_rejected() {
        let entry = entry();
        let text = format_entry(&entry);
        let error = parse_entry(&text, &"cd".repeat(32), &declared()).unwrap_err();
        assert!(error.message.contains("key line"), "{error}");
    }

    #[test]
    fn missing_figure_is_rejected() {
        let entry = entry();
        let text = format_entry(&entry);
        let mut wanted = declared();
        wanted.push("tfall".to_string());
        assert!(parse_entry(&text, &entry.key, &wanted).unwrap_err().message.contains("tfall missing"));
    }

    /// bad content, consistent check line
    fn resealed(body: &str) -> String {
        format!("{body}check: {}\n", hex(&digest_bytes(body.as_bytes())))
    }

    #[test]
    fn unparsable_value_is_rejected() {
        let key = "ab".repeat(32);
        for value in ["6.9e-10x", "nan", "inf", ""] {
            let body = format!("key: {key}\ndeck: rc\nngspice_seconds: 1e-1\ntdelay = {value}\ntslew = 1\n");
            assert!(parse_entry(&resealed(&body), &key, &declared()).is_err(), "{value:?}");
        }
        let body = format!("key: {key}\ndeck: rc\nngspice_seconds: 1e-1\ntdelay = 1\ntslew = 1\n");
        parse_entry(&resealed(&body), &key, &declared()).unwrap();
    }

    #[test]
    fn figure_stored_twice_is_rejected() {
        let key = "ab".repeat(32);
        let body = format!("key: {key}\ndeck: rc\nngspice_seconds: 1e-1\ntdelay = 1\ntdelay = 2\ntslew = 1\n");
        assert!(parse_entry(&resealed(&body), &key, &declared()).unwrap_err().message.contains("twice"));
    }

    #[test]
    fn bad_seconds_and_missing_headers_are_rejected() {
        let key = "ab".repeat(32);
        for body in [
            format!("key: {key}\ndeck: rc\nngspice_seconds: fast\ntdelay = 1\ntslew = 1\n"),
            format!("key: {key}\nngspice_seconds: 1\ntdelay = 1\ntslew = 1\n"),
            "deck: rc\nngspice_seconds: 1\ntdelay = 1\ntslew = 1\n".to_string(),
            format!("key: {key}\ndeck: rc\ntdelay = 1\ntslew = 1\n"),
        ] {
            assert!(parse_entry(&resealed(&body), &key, &declared()).is_err(), "{body}");
        }
    }

    #[test]
    fn garbled_file_on_disk_loads_as_none() {
        let cache = Cache::new(&scratch("garbled")).unwrap();
        let entry = entry();
        cache.store(&entry).unwrap();
        let path = cache.path(&entry.key);
        let text = fs::read_to_string(&path).unwrap();
        fs::write(&path, &text[..text.len() / 2]).unwrap();
        assert_eq!(cache.load(&entry.key, &declared()), None);
        fs::write(&path, [0xff, 0xfe, 0x00]).unwrap();
        assert_eq!(cache.load(&entry.key, &declared()), None);
    }
}
