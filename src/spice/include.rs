use std::collections::hash_map::Entry;
use std::collections::{BTreeMap, HashMap, HashSet};
use std::fs;
use std::io::ErrorKind;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use sha2::{Digest, Sha256};

/// a file named on an .include line, or on a .lib line with the section it selects
#[derive(Clone)]
struct Include {
    name: String,
    section: Option<String>,
}

/// a file as read once: where it resolved to, its digest and the includes of the part ngspice reads
struct Reading {
    path: PathBuf,
    digest: String,
    includes: Vec<Include>,
}

/// the files ngspice reads for a deck, read once per walker and then taken from memory, so they must not
/// change while the walker is in use
#[derive(Default)]
pub struct Walker {
    readings: HashMap<(PathBuf, Option<String>), Reading>,
}

impl Walker {
    /// every file reached from the deck run in `folder`, resolved, with the digest of its contents
    pub fn files(&mut self, deck: &str, folder: &Path) -> Result<BTreeMap<PathBuf, String>> {
        // the first line of a deck is its title, whatever it holds
        let body = deck.split_once('\n').map_or("", |(_, body)| body);
        let mut files = BTreeMap::new();
        let mut visited = HashSet::new();
        for include in includes(body, None)? {
            self.follow(&include, folder, folder, None, &mut visited, &mut files)?;
        }
        Ok(files)
    }

    /// `working` is the folder ngspice runs in and `folder` that of the file holding the line
    #[allow(clippy::too_many_arguments)]
    fn follow(
        &mut self,
        include: &Include,
        working: &Path,
        folder: &Path,
        parent: Option<&Path>,
        visited: &mut HashSet<(PathBuf, Option<String>)>,
        files: &mut BTreeMap<PathBuf, String>,
    ) -> Result<()> {
        // ngspice tries a relative name in its working folder before the folder of the including file
        let in_working = working.join(&include.name);
        let path = if in_working.exists() { in_working } else { folder.join(&include.name) };
        let reading = match self.readings.entry((path, include.section.clone())) {
            Entry::Occupied(entry) => entry.into_mut(),
            Entry::Vacant(entry) => {
                let reading = read(include, &entry.key().0, parent)?;
                entry.insert(reading)
            }
        };
        if !visited.insert((reading.path.clone(), include.section.clone())) {
            return Ok(());
        }
        files.insert(reading.path.clone(), reading.digest.clone());

        let path = reading.path.clone();
        let next = reading.includes.clone();
        let folder = path.parent().unwrap_or(Path::new(""));
        for include in &next {
            self.follow(include, working, folder, Some(&path), visited, files)?;
        }
        Ok(())
    }
}

fn read(include: &Include, path: &Path, parent: Option<&Path>) -> Result<Reading> {
    // resolve links and .. so that a cycle ends on a path already visited, not a longer one each turn
    let name = &include.name;
    let resolved = match fs::canonicalize(path) {
        Ok(resolved) => resolved,
        Err(error) if error.kind() == ErrorKind::NotFound => match parent {
            Some(parent) => bail!(
                "included file {name} does not exist (looked for {}, included from {})",
                path.display(),
                parent.display()
            ),
            None => bail!("included file {name} does not exist (looked for {})", path.display()),
        },
        Err(error) => return Err(error).with_context(|| format!("cannot read included file {}", path.display())),
    };
    let bytes = fs::read(&resolved).with_context(|| format!("cannot read included file {}", resolved.display()))?;
    let includes = includes(&String::from_utf8_lossy(&bytes), include.section.as_deref())
        .with_context(|| format!("included file {}", resolved.display()))?;
    Ok(Reading { path: resolved, digest: digest(&bytes), includes })
}

/// SHA-256 of some bytes, as `sha256:HEX`
pub fn digest(bytes: &[u8]) -> String {
    let hex: String = Sha256::digest(bytes).iter().map(|byte| format!("{byte:02x}")).collect();
    format!("sha256:{hex}")
}

/// the .include and .lib FILE SECTION lines of a text, or of its one .lib section
fn includes(text: &str, section: Option<&str>) -> Result<Vec<Include>> {
    let mut inside = section.is_none();
    let mut found = Vec::new();
    for line in text.lines() {
        let line = line.trim();
        let (keyword, rest) = line.split_once(char::is_whitespace).unwrap_or((line, ""));
        let keyword = keyword.to_ascii_lowercase();
        let rest = rest.trim_start();
        if let Some(section) = section {
            if !inside {
                let words: Vec<&str> = rest.split_whitespace().collect();
                inside = keyword == ".lib" && matches!(words[..], [word] if word.eq_ignore_ascii_case(section));
                continue;
            }
            if keyword == ".endl" {
                return Ok(found);
            }
        }

        let (name, after) = match rest.chars().next() {
            Some(quote @ ('"' | '\'')) => rest[1..].split_once(quote).unwrap_or((&rest[1..], "")),
            _ => rest.split_once(char::is_whitespace).unwrap_or((rest, "")),
        };
        if name.is_empty() {
            continue;
        }
        let library = after.split_whitespace().next().map(String::from);
        if keyword.starts_with(".inc") {
            found.push(Include { name: name.to_string(), section: None });
        } else if keyword == ".lib" && library.is_some() {
            found.push(Include { name: name.to_string(), section: library });
        }
    }

    match section {
        None => Ok(found),
        Some(section) if inside => bail!("section {section} has no .endl"),
        Some(section) => bail!("no .lib {section} section"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    /// writes each (path, text) under `root`, making folders as needed
    fn tree(root: &Path, files: &[(&str, &str)]) {
        for (path, text) in files {
            let path = root.join(path);
            fs::create_dir_all(path.parent().unwrap()).unwrap();
            fs::write(path, text).unwrap();
        }
    }

    fn walk(deck: &str, folder: &Path) -> Result<Vec<PathBuf>> {
        Ok(Walker::default().files(deck, folder)?.into_keys().collect())
    }

    #[test]
    fn include_and_lib_lines() {
        let text = ".include /a/b.spice\n.INC \"c d.spice\"\n.lib 'models.lib' tt\n  .lib e.lib ff\n.lib tt\n* .include f\nr1 a b 1k\n.include\n";
        let found: Vec<(String, Option<String>)> =
            includes(text, None).unwrap().into_iter().map(|include| (include.name, include.section)).collect();
        let expected = [("/a/b.spice", None), ("c d.spice", None), ("models.lib", Some("tt")), ("e.lib", Some("ff"))]
            .map(|(name, section)| (name.to_string(), section.map(String::from)));
        assert_eq!(found, expected);
    }

    #[test]
    fn nested_includes_are_followed_from_their_own_folder() {
        let folder = tempfile::tempdir().unwrap();
        let root = fs::canonicalize(folder.path()).unwrap();
        tree(
            &root,
            &[
                ("models/top.spice", "* top\n.include corners/middle.spice\n"),
                ("models/corners/middle.spice", ".INC \"deep/leaf.spice\"\n"),
                ("models/corners/deep/leaf.spice", ".param leaf=1\n"),
                ("run/deck.log", ""),
            ],
        );
        let deck = "title\n.include ../models/top.spice\n.end\n";
        let files = walk(deck, &root.join("run")).unwrap();
        let expected: Vec<PathBuf> =
            ["models/corners/deep/leaf.spice", "models/corners/middle.spice", "models/top.spice"]
                .iter()
                .map(|path| root.join(path))
                .collect();
        assert_eq!(files, expected);

        // an edit two levels down changes the digest of that file only
        let before = Walker::default().files(deck, &root.join("run")).unwrap();
        fs::write(root.join("models/corners/deep/leaf.spice"), ".param leaf=2\n").unwrap();
        let after = Walker::default().files(deck, &root.join("run")).unwrap();
        let changed: Vec<&PathBuf> = before.keys().filter(|path| before[*path] != after[*path]).collect();
        assert_eq!(changed, [&root.join("models/corners/deep/leaf.spice")]);

        // ngspice 45 takes a relative name from its working folder first, so a file of that name beside the
        // deck is the one it reads
        tree(&root, &[("run/corners/middle.spice", "* beside the deck\n")]);
        let files = walk(deck, &root.join("run")).unwrap();
        assert_eq!(files, [root.join("models/top.spice"), root.join("run/corners/middle.spice")]);
    }

    #[test]
    fn a_lib_line_follows_its_section_only() {
        let folder = tempfile::tempdir().unwrap();
        let root = fs::canonicalize(folder.path()).unwrap();
        let library =
            ".lib ff\n.include ff.spice\n.endl ff\n\n.LIB tt\n* .include ff.spice\n.include tt.spice\n.endl\n";
        tree(&root, &[("models.lib", library), ("tt.spice", ".param typical=1\n")]);

        let files = walk("title\n.lib 'models.lib' TT\n", &root).unwrap();
        assert_eq!(files, [root.join("models.lib"), root.join("tt.spice")]);
        let error = format!("{:#}", walk("title\n.lib models.lib ss\n", &root).unwrap_err());
        assert!(error.contains("no .lib ss section") && error.contains("models.lib"), "{error}");
        tree(&root, &[("open.lib", ".lib tt\n.include tt.spice\n")]);
        let error = format!("{:#}", walk("title\n.lib open.lib tt\n", &root).unwrap_err());
        assert!(error.contains("section tt has no .endl"), "{error}");
    }

    #[test]
    fn a_one_word_lib_line_is_a_header() {
        let folder = tempfile::tempdir().unwrap();
        let root = fs::canonicalize(folder.path()).unwrap();
        tree(
            &root,
            &[
                ("whole.spice", ".lib tt\n.include tt.spice\n.endl tt\n.lib ff\n.include ff.spice\n.endl ff\n"),
                ("tt.spice", "* typical\n"),
                ("ff.spice", "* fast\n"),
            ],
        );

        // the title and comments name no file, and a file taken by .include is followed whole
        let deck = ".include title.spice\n* .include comment.spice\n.lib tt\n.include whole.spice\n.endl tt\n";
        let files = walk(deck, &root).unwrap();
        assert_eq!(files, [root.join("ff.spice"), root.join("tt.spice"), root.join("whole.spice")]);
    }

    #[test]
    fn a_cycle_ends() {
        let folder = tempfile::tempdir().unwrap();
        let root = fs::canonicalize(folder.path()).unwrap();
        tree(&root, &[("a.spice", ".include b/b.spice\n"), ("b/b.spice", ".include ../a.spice\n.include b.spice\n")]);
        assert_eq!(walk("title\n.include a.spice\n", &root).unwrap(), [root.join("a.spice"), root.join("b/b.spice")]);
    }

    #[test]
    fn a_missing_file_names_itself_and_its_parent() {
        let folder = tempfile::tempdir().unwrap();
        let root = fs::canonicalize(folder.path()).unwrap();
        tree(
            &root,
            &[("top.spice", ".include corners/middle.spice\n"), ("corners/middle.spice", ".include gone.spice\n")],
        );
        let error = format!("{:#}", walk("title\n.include top.spice\n", &root).unwrap_err());
        let expected = format!(
            "included file gone.spice does not exist (looked for {}, included from {})",
            root.join("corners/gone.spice").display(),
            root.join("corners/middle.spice").display()
        );
        assert!(error.contains(&expected), "{error}");

        // a file the deck names has no parent to give
        let error = format!("{:#}", walk("title\n.include nokit.spice\n", &root).unwrap_err());
        assert_eq!(
            error,
            format!("included file nokit.spice does not exist (looked for {})", root.join("nokit.spice").display())
        );
    }

    #[test]
    fn the_tt_section_of_the_kit() {
        let root = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit folder"));
        let section = root.join("sky130A/libs.tech/combined/sky130.lib.spice");
        let files = walk(&format!("title\n.lib \"{}\" tt\n", section.display()), &root).unwrap();
        let bytes: u64 = files.iter().map(|path| fs::metadata(path).unwrap().len()).sum();
        eprintln!("{} files, {bytes} bytes", files.len());

        // the section file itself and the 118 it reaches
        assert_eq!(files.len(), 119);
        assert!(files.contains(&fs::canonicalize(section.with_file_name("corners/tt/nonfet.spice")).unwrap()));
    }
}
