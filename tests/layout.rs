// ---------------------------------------------------------------------------
// layout.rs              Folders by stage import no later stage
// ---------------------------------------------------------------------------

use std::collections::BTreeSet;
use std::fs;
use std::path::{Path, PathBuf};

/// Stages in the order of the data flow; a file may import its own stage and earlier ones.
const STAGES: [(&str, usize); 12] = [
    ("error", 0),
    ("table", 0),
    ("kit", 1),
    ("spice", 2),
    ("measure", 3),
    ("fit", 4),
    ("write", 5),
    ("report", 6),
    ("playback", 7),
    ("stage", 8),
    ("flow", 9),
    ("main", 10),
];

fn stage(name: &str) -> Option<usize> {
    STAGES.iter().find(|(n, _)| *n == name).map(|(_, s)| *s)
}

fn sources(folder: &Path, found: &mut Vec<PathBuf>) {
    for entry in fs::read_dir(folder).unwrap().flatten() {
        let path = entry.path();
        if path.is_dir() {
            sources(&path, found);
        } else if path.extension().is_some_and(|e| e == "rs") {
            found.push(path);
        }
    }
}

/// Module paths a file names with `crate::`, test modules left out.
fn imports(text: &str) -> Vec<Vec<String>> {
    let code = text.split("#[cfg(test)]").next().unwrap_or("");
    let mut found = Vec::new();
    for (at, _) in code.match_indices("crate::") {
        let rest = &code[at + "crate::".len()..];
        let path: String = rest.chars().take_while(|c| c.is_alphanumeric() || *c == '_' || *c == ':').collect();
        found.push(path.split("::").filter(|p| !p.is_empty()).map(str::to_string).collect());
    }
    found
}

/// Stage and module path of a source file, as `kit/corner` or `flow`.
fn module_of(src: &Path, file: &Path) -> (String, String) {
    let relative = file.strip_prefix(src).unwrap().with_extension("");
    let parts: Vec<String> = relative.iter().map(|p| p.to_string_lossy().into_owned()).collect();
    let module = parts.iter().filter(|p| *p != "mod").cloned().collect::<Vec<_>>().join("/");
    (parts[0].clone(), module)
}

#[test]
fn no_folder_imports_a_later_stage_and_no_two_files_import_each_other() {
    let src = Path::new(env!("CARGO_MANIFEST_DIR")).join("src");
    let mut files = Vec::new();
    sources(&src, &mut files);
    let mut edges = BTreeSet::new();
    let mut wrong = Vec::new();
    for file in &files {
        let (top, module) = module_of(&src, file);
        if top == "lib" {
            continue;
        }
        let own = stage(&top).unwrap_or_else(|| panic!("{}: folder {top} has no stage", file.display()));
        for path in imports(&fs::read_to_string(file).unwrap()) {
            let Some(first) = path.first() else { continue };
            if matches!(first.as_str(), "fail" | "Error" | "Result") {
                continue;
            }
            let Some(target) = stage(first) else { panic!("{}: crate::{} is no known stage", file.display(), first) };
            if target > own {
                wrong.push(format!("{module} imports crate::{}", path.join("::")));
            }
            // a path into a file of a folder names that file, any other the folder's mod.rs
            let target_module = match path.get(1) {
                Some(second) if src.join(first).join(format!("{second}.rs")).is_file() => format!("{first}/{second}"),
                _ => first.clone(),
            };
            edges.insert((module.clone(), target_module));
        }
    }
    for (from, to) in &edges {
        if edges.contains(&(to.clone(), from.clone())) && from < to {
            wrong.push(format!("{from} and {to} import each other"));
        }
    }
    assert!(files.len() > 20, "only {} source files found", files.len());
    assert!(wrong.is_empty(), "{wrong:#?}");
}

#[test]
fn imports_are_read_outside_test_modules_only() {
    let text = "use crate::kit::corner::Corner;\nfn f() { crate::fail!(\"x\") }\n#[cfg(test)]\nuse crate::flow;\n";
    assert_eq!(imports(text), vec![vec!["kit", "corner", "Corner"], vec!["fail"]]);
}
