use std::fs;
use std::io::ErrorKind;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicU64, Ordering};
use std::sync::Mutex;

use anyhow::{Context, Result};
use serde::{Deserialize, Serialize};
use sha2::{Digest, Sha256};

use super::include::Walker;
use super::Measures;

/// measures of simulated decks in build/cache, one HASH.json per deck
pub struct Cache {
    folder: PathBuf,
    version: String,
    walker: Mutex<Walker>,
}

#[derive(Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
struct Entry {
    measures: Measures,
}

static TEMPORARY: AtomicU64 = AtomicU64::new(0);

impl Cache {
    /// `version` is the ngspice version line that every key includes
    pub fn new(folder: &Path, version: &str) -> Result<Cache> {
        fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
        Ok(Cache { folder: folder.to_path_buf(), version: version.to_string(), walker: Mutex::default() })
    }

    /// hex SHA-256 over the deck, the ngspice version and the path and contents of every file ngspice reads for it;
    /// relative include paths of the deck are taken from `base`, the folder ngspice runs the deck in
    pub fn key(&self, deck: &str, base: &Path) -> Result<String> {
        let files = self.walker.lock().unwrap().files(deck, base)?;
        let mut hasher = Sha256::new();
        hasher.update(deck.as_bytes());
        hasher.update([0]);
        hasher.update(self.version.as_bytes());
        for (path, digest) in files {
            hasher.update([0]);
            hasher.update(path.as_os_str().as_encoded_bytes());
            hasher.update([0]);
            hasher.update(digest.as_bytes());
        }
        Ok(hex(&hasher.finalize()))
    }

    pub fn path(&self, key: &str) -> PathBuf {
        self.folder.join(format!("{key}.json"))
    }

    /// the stored measures, or None; an entry of the wrong shape or without every
    /// expected measure is deleted so that the deck is simulated again
    pub fn load(&self, key: &str, expected: &[String]) -> Result<Option<Measures>> {
        let path = self.path(key);
        let text = match fs::read(&path) {
            Ok(text) => text,
            Err(error) if error.kind() == ErrorKind::NotFound => return Ok(None),
            Err(error) => return Err(error).with_context(|| format!("cannot read {}", path.display())),
        };

        let measures = serde_json::from_slice::<Entry>(&text).ok().and_then(|entry| {
            expected
                .iter()
                .map(|name| {
                    let value = *entry.measures.get(name)?;
                    value.is_finite().then(|| (name.clone(), value))
                })
                .collect::<Option<Measures>>()
        });
        if measures.is_none() {
            match fs::remove_file(&path) {
                Ok(()) => {}
                Err(error) if error.kind() == ErrorKind::NotFound => {}
                Err(error) => return Err(error).with_context(|| format!("cannot delete {}", path.display())),
            }
        }
        Ok(measures)
    }

    /// writes the entry under a temporary name and renames it, so that a killed run leaves no entry
    pub fn store(&self, key: &str, measures: &Measures) -> Result<()> {
        let temporary = self.write_temporary(key, measures)?;
        let path = self.path(key);
        fs::rename(&temporary, &path)
            .with_context(|| format!("cannot rename {} to {}", temporary.display(), path.display()))
    }

    pub(super) fn write_temporary(&self, key: &str, measures: &Measures) -> Result<PathBuf> {
        let count = TEMPORARY.fetch_add(1, Ordering::Relaxed);
        let temporary = self.folder.join(format!("{key}.{}.{count}.tmp", std::process::id()));
        let entry = Entry { measures: measures.clone() };
        let text = serde_json::to_vec_pretty(&entry)?;
        fs::write(&temporary, text).with_context(|| format!("cannot write {}", temporary.display()))?;
        Ok(temporary)
    }
}

pub(super) fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|byte| format!("{byte:02x}")).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn measures(pairs: &[(&str, f64)]) -> Measures {
        pairs.iter().map(|(name, value)| (name.to_string(), *value)).collect()
    }

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|name| name.to_string()).collect()
    }

    #[test]
    fn key_follows_deck_version_and_includes() {
        let folder = tempfile::tempdir().unwrap();
        let base = folder.path();
        fs::write(base.join("r.spice"), "r1 a b 1k\n").unwrap();
        fs::write(base.join("s.spice"), "r1 a b 2k\n").unwrap();
        let cache = Cache::new(&base.join("cache"), "** ngspice-45 : Circuit level simulation program").unwrap();
        let other = Cache::new(&base.join("cache"), "** ngspice-44 : Circuit level simulation program").unwrap();

        let deck = "title\n.include r.spice\n.end\n";
        let key = cache.key(deck, base).unwrap();
        assert_eq!(key.len(), 64);
        assert!(key.chars().all(|character| character.is_ascii_hexdigit()));
        assert_eq!(key, cache.key(deck, base).unwrap());
        assert_ne!(key, other.key(deck, base).unwrap());
        assert_ne!(key, cache.key("title\n.include r.spice\n.end", base).unwrap());

        // same deck text, other included contents
        let fresh = Cache::new(&base.join("cache"), "** ngspice-45 : Circuit level simulation program").unwrap();
        fs::write(base.join("r.spice"), "r1 a b 3k\n").unwrap();
        assert_ne!(key, fresh.key(deck, base).unwrap());
    }

    #[test]
    fn missing_include_fails() {
        let folder = tempfile::tempdir().unwrap();
        let cache = Cache::new(&folder.path().join("cache"), "ngspice-45").unwrap();
        let message = format!("{:#}", cache.key("title\n.lib nokit.lib tt\n", folder.path()).unwrap_err());
        assert!(message.contains("included file nokit.lib does not exist"), "{message}");
    }

    #[test]
    fn key_follows_nested_includes() {
        let folder = tempfile::tempdir().unwrap();
        let base = fs::canonicalize(folder.path()).unwrap();
        fs::create_dir_all(base.join("corners/fake")).unwrap();
        fs::write(base.join("corners/fake.spice"), ".include \"fake/nested.spice\"\n").unwrap();
        let nested = base.join("corners/fake/nested.spice");
        fs::write(&nested, ".param nested_factor=1\n").unwrap();
        let deck = "title\n.include corners/fake.spice\n.end\n";

        // a cache reads each file once, so every reading takes a fresh one
        let key = |deck: &str| Cache::new(&base.join("cache"), "ngspice-45").unwrap().key(deck, &base);
        let before = key(deck).unwrap();
        fs::write(&nested, ".param nested_factor=1\n.param other_factor=2\n").unwrap();
        assert_ne!(before, key(deck).unwrap());

        fs::remove_file(&nested).unwrap();
        let message = format!("{:#}", key(deck).unwrap_err());
        let expected = format!(
            "included file fake/nested.spice does not exist (looked for {}, included from {})",
            nested.display(),
            base.join("corners/fake.spice").display()
        );
        assert!(message.contains(&expected), "{message}");
    }

    #[test]
    fn store_then_load() {
        let folder = tempfile::tempdir().unwrap();
        let cache = Cache::new(folder.path(), "ngspice-45").unwrap();
        let stored = measures(&[("d1", 2.5e-11), ("d2", -1.0)]);
        cache.store("abc", &stored).unwrap();
        assert_eq!(cache.load("abc", &names(&["d1", "d2"])).unwrap(), Some(stored));
        assert_eq!(cache.load("abc", &names(&["d2"])).unwrap(), Some(measures(&[("d2", -1.0)])));
        assert_eq!(cache.load("abd", &names(&["d1"])).unwrap(), None);
        let files: Vec<_> = fs::read_dir(folder.path()).unwrap().map(|entry| entry.unwrap().file_name()).collect();
        assert_eq!(files, ["abc.json"]);
    }

    #[test]
    fn temporary_file_is_never_an_entry() {
        let folder = tempfile::tempdir().unwrap();
        let cache = Cache::new(folder.path(), "ngspice-45").unwrap();
        let temporary = cache.write_temporary("abc", &measures(&[("d1", 1.0)])).unwrap();
        assert!(temporary.exists());
        assert_eq!(cache.load("abc", &names(&["d1"])).unwrap(), None);
        assert!(!cache.path("abc").exists());
    }

    #[test]
    fn bad_entries_are_deleted() {
        let folder = tempfile::tempdir().unwrap();
        let cache = Cache::new(folder.path(), "ngspice-45").unwrap();
        for text in [
            "",
            "{\"measures\": {\"d1\": 1.0",
            "[1.0]",
            "{\"d1\": 1.0}",
            "{\"measures\": {\"d1\": \"fast\"}}",
            "{\"measures\": {\"d1\": null}}",
            "{\"measures\": {\"d2\": 1.0}}",
            "{\"measures\": {\"d1\": 1.0}, \"extra\": 0}",
        ] {
            fs::write(cache.path("abc"), text).unwrap();
            assert_eq!(cache.load("abc", &names(&["d1"])).unwrap(), None, "{text}");
            assert!(!cache.path("abc").exists(), "{text}");
        }
    }
}
