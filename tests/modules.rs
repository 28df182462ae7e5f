use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::Path;

type Module = Vec<String>;
type Graph = BTreeMap<Module, BTreeSet<Module>>;

// a circle with many members has too many elementary cycles to print
const CYCLE_LIMIT: usize = 50;

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Word(String),
    Separator,
    Open,
    Close,
    Other(char),
}

fn name(module: &Module) -> String {
    if module.is_empty() {
        "crate".to_string()
    } else {
        module.join("::")
    }
}

fn module_of(relative: &str) -> Option<Module> {
    let stem = relative.strip_suffix(".rs")?;
    let mut parts: Module = stem.split('/').map(str::to_string).collect();
    if parts == ["main"] {
        return Some(Vec::new());
    }
    if parts.len() > 1 && parts.last().map(String::as_str) == Some("mod") {
        parts.pop();
    }
    Some(parts)
}

fn read_sources(src: &Path) -> Result<Vec<(String, String)>, String> {
    let mut files = Vec::new();
    let mut folders = vec![src.to_path_buf()];
    while let Some(folder) = folders.pop() {
        let entries = fs::read_dir(&folder).map_err(|error| format!("cannot list {}: {error}", folder.display()))?;
        for entry in entries {
            let path = entry.map_err(|error| format!("cannot list {}: {error}", folder.display()))?.path();
            if path.is_dir() {
                folders.push(path);
                continue;
            }
            if path.extension().and_then(|extension| extension.to_str()) != Some("rs") {
                continue;
            }
            let text = fs::read_to_string(&path).map_err(|error| format!("cannot read {}: {error}", path.display()))?;
            let relative = path.strip_prefix(src).map_err(|error| format!("{}: {error}", path.display()))?;
            let parts: Vec<String> =
                relative.components().map(|part| part.as_os_str().to_string_lossy().into_owned()).collect();
            files.push((parts.join("/"), text));
        }
    }
    if files.is_empty() {
        return Err(format!("no .rs files under {}", src.display()));
    }
    files.sort();
    Ok(files)
}

fn is_word(character: char) -> bool {
    character.is_alphanumeric() || character == '_'
}

// comments and literals become blanks, lifetimes stay
fn strip(text: &str) -> String {
    let chars: Vec<char> = text.chars().collect();
    let mut code = String::with_capacity(text.len());
    let mut index = 0;
    while index < chars.len() {
        let character = chars[index];
        let next = chars.get(index + 1).copied();
        let after_word = index > 0 && is_word(chars[index - 1]);

        // line comment
        if character == '/' && next == Some('/') {
            while index < chars.len() && chars[index] != '\n' {
                index += 1;
            }
            continue;
        }

        // block comment, nested
        if character == '/' && next == Some('*') {
            let mut depth = 0;
            while index < chars.len() {
                if chars[index] == '/' && chars.get(index + 1) == Some(&'*') {
                    depth += 1;
                    index += 2;
                } else if chars[index] == '*' && chars.get(index + 1) == Some(&'/') {
                    depth -= 1;
                    index += 2;
                    if depth == 0 {
                        break;
                    }
                } else {
                    index += 1;
                }
            }
            code.push(' ');
            continue;
        }

        // raw string
        if !after_word && (character == 'r' || (character == 'b' && next == Some('r'))) {
            let mut quote = index + if character == 'r' { 1 } else { 2 };
            let mut hashes = 0;
            while chars.get(quote) == Some(&'#') {
                hashes += 1;
                quote += 1;
            }
            if chars.get(quote) == Some(&'"') {
                index = quote + 1;
                while index < chars.len() {
                    if chars[index] == '"' && (1..=hashes).all(|offset| chars.get(index + offset) == Some(&'#')) {
                        index += 1 + hashes;
                        break;
                    }
                    index += 1;
                }
                code.push(' ');
                continue;
            }
        }

        // string
        if character == '"' {
            index += 1;
            while index < chars.len() && chars[index] != '"' {
                index += if chars[index] == '\\' { 2 } else { 1 };
            }
            index += 1;
            code.push(' ');
            continue;
        }

        // character literal
        if character == '\'' {
            if next == Some('\\') {
                index += 3;
                while index < chars.len() && chars[index] != '\'' {
                    index += 1;
                }
                index += 1;
                code.push(' ');
                continue;
            }
            if chars.get(index + 2) == Some(&'\'') {
                index += 3;
                code.push(' ');
                continue;
            }
        }

        code.push(character);
        index += 1;
    }
    code
}

fn tokenize(code: &str) -> Vec<Token> {
    let chars: Vec<char> = code.chars().collect();
    let mut tokens = Vec::new();
    let mut index = 0;
    while index < chars.len() {
        let character = chars[index];
        if character.is_whitespace() {
            index += 1;
        } else if is_word(character) {
            let start = index;
            while index < chars.len() && is_word(chars[index]) {
                index += 1;
            }
            if character.is_ascii_digit() {
                tokens.push(Token::Other(character));
            } else {
                tokens.push(Token::Word(chars[start..index].iter().collect()));
            }
        } else if character == ':' && chars.get(index + 1) == Some(&':') {
            tokens.push(Token::Separator);
            index += 2;
        } else {
            tokens.push(match character {
                '{' => Token::Open,
                '}' => Token::Close,
                other => Token::Other(other),
            });
            index += 1;
        }
    }
    tokens
}

fn is_keyword(token: Option<&Token>, keyword: &str) -> bool {
    matches!(token, Some(Token::Word(word)) if word == keyword)
}

// one path per member of a use group
fn use_tree(tokens: &[Token], mut index: usize, mut path: Module, found: &mut Vec<Module>) -> usize {
    while tokens.get(index) == Some(&Token::Separator) {
        match tokens.get(index + 1) {
            Some(Token::Word(word)) if word == "self" => index += 2,
            Some(Token::Word(word)) if word == "super" => {
                path.pop();
                index += 2;
            }
            Some(Token::Word(word)) => {
                path.push(word.clone());
                index += 2;
            }
            Some(Token::Open) => {
                index += 2;
                loop {
                    match tokens.get(index) {
                        None => return index,
                        Some(Token::Close) => return index + 1,
                        Some(Token::Word(word)) if word == "as" => index += 2,
                        Some(Token::Word(word)) => {
                            let mut inner = path.clone();
                            if word != "self" {
                                inner.push(word.clone());
                            }
                            index = use_tree(tokens, index + 1, inner, found);
                        }
                        Some(_) => index += 1,
                    }
                }
            }
            _ => {
                index += 1;
                break;
            }
        }
    }
    found.push(path);
    index
}

fn references(module: &Module, text: &str, modules: &BTreeSet<Module>) -> Vec<Module> {
    let tokens = tokenize(&strip(text));
    let mut found = Vec::new();
    let mut depth = 0usize;
    let mut inline_depths: Vec<usize> = Vec::new();
    let mut index = 0;
    while index < tokens.len() {
        match &tokens[index] {
            Token::Open => {
                if index >= 2 && is_keyword(tokens.get(index - 2), "mod") {
                    inline_depths.push(depth);
                }
                depth += 1;
            }
            Token::Close => {
                depth = depth.saturating_sub(1);
                if inline_depths.last() == Some(&depth) {
                    inline_depths.pop();
                }
            }
            Token::Word(head) => {
                let previous = if index > 0 { tokens.get(index - 1) } else { None };
                let starts = !matches!(previous, Some(Token::Separator) | Some(Token::Other('.')));
                if starts && tokens.get(index + 1) == Some(&Token::Separator) {
                    let mut next = index + 1;
                    let base = match head.as_str() {
                        "crate" => Some(Vec::new()),
                        "self" => Some(module.clone()),
                        "super" => {
                            let mut count = 1;
                            while tokens.get(next) == Some(&Token::Separator)
                                && is_keyword(tokens.get(next + 1), "super")
                            {
                                count += 1;
                                next += 2;
                            }

                            // the first supers leave the inline mod blocks of the file itself
                            let climb = count - count.min(inline_depths.len());
                            Some(module[..module.len().saturating_sub(climb)].to_vec())
                        }
                        _ => {
                            let mut child = module.clone();
                            child.push(head.clone());
                            modules.contains(&child).then_some(child)
                        }
                    };
                    if let Some(base) = base {
                        index = use_tree(&tokens, next, base, &mut found);
                        continue;
                    }
                }
            }
            _ => {}
        }
        index += 1;
    }
    found
}

fn resolve(path: &Module, modules: &BTreeSet<Module>) -> Module {
    (0..=path.len())
        .rev()
        .map(|length| path[..length].to_vec())
        .find(|prefix| modules.contains(prefix))
        .unwrap_or_default()
}

fn graph(files: &[(String, String)]) -> Result<Graph, String> {
    let mut texts = BTreeMap::new();
    for (relative, text) in files {
        let module = module_of(relative).ok_or_else(|| format!("{relative} is not a module file"))?;
        if texts.insert(module.clone(), text).is_some() {
            return Err(format!("module {} comes from two files", name(&module)));
        }
    }
    let modules: BTreeSet<Module> = texts.keys().cloned().collect();

    let mut graph = Graph::new();
    for (module, text) in &texts {
        let targets = graph.entry(module.clone()).or_default();
        for path in references(module, text, &modules) {
            let target = resolve(&path, &modules);
            if &target != module {
                targets.insert(target);
            }
        }
    }
    Ok(graph)
}

struct Tarjan<'a> {
    graph: &'a Graph,
    counter: usize,
    index: BTreeMap<&'a Module, usize>,
    lowlink: BTreeMap<&'a Module, usize>,
    stack: Vec<&'a Module>,
    on_stack: BTreeSet<&'a Module>,
    components: Vec<BTreeSet<Module>>,
}

impl<'a> Tarjan<'a> {
    fn visit(&mut self, module: &'a Module) {
        self.index.insert(module, self.counter);
        self.lowlink.insert(module, self.counter);
        self.counter += 1;
        self.stack.push(module);
        self.on_stack.insert(module);

        for target in self.graph.get(module).into_iter().flatten() {
            if !self.index.contains_key(target) {
                self.visit(target);
                let low = self.lowlink[module].min(self.lowlink[target]);
                self.lowlink.insert(module, low);
            } else if self.on_stack.contains(target) {
                let low = self.lowlink[module].min(self.index[target]);
                self.lowlink.insert(module, low);
            }
        }

        if self.lowlink[module] == self.index[module] {
            let mut component = BTreeSet::new();
            while let Some(member) = self.stack.pop() {
                self.on_stack.remove(member);
                component.insert(member.clone());
                if member == module {
                    break;
                }
            }
            self.components.push(component);
        }
    }
}

fn components(graph: &Graph) -> Vec<BTreeSet<Module>> {
    let mut tarjan = Tarjan {
        graph,
        counter: 0,
        index: BTreeMap::new(),
        lowlink: BTreeMap::new(),
        stack: Vec::new(),
        on_stack: BTreeSet::new(),
        components: Vec::new(),
    };
    for module in graph.keys() {
        if !tarjan.index.contains_key(module) {
            tarjan.visit(module);
        }
    }
    let mut found: Vec<BTreeSet<Module>> = tarjan.components.into_iter().filter(|members| members.len() > 1).collect();
    found.sort();
    found
}

// each cycle starts at its smallest member and visits only larger ones
fn walk(
    graph: &Graph,
    members: &BTreeSet<Module>,
    start: &Module,
    path: &mut Vec<Module>,
    cycles: &mut Vec<Vec<Module>>,
) {
    let last = path.last().expect("a walk has a start").clone();
    for target in graph.get(&last).into_iter().flatten() {
        if cycles.len() >= CYCLE_LIMIT {
            return;
        }
        if target == start {
            let mut cycle = path.clone();
            cycle.push(start.clone());
            cycles.push(cycle);
        } else if members.contains(target) && target > start && !path.contains(target) {
            path.push(target.clone());
            walk(graph, members, start, path, cycles);
            path.pop();
        }
    }
}

fn circles(graph: &Graph) -> Vec<String> {
    let mut lines = Vec::new();
    for members in components(graph) {
        let mut cycles = Vec::new();
        for start in &members {
            walk(graph, &members, start, &mut vec![start.clone()], &mut cycles);
        }
        for cycle in &cycles {
            lines.push(cycle.iter().map(name).collect::<Vec<_>>().join(" -> "));
        }
        if cycles.len() >= CYCLE_LIMIT {
            let names: Vec<String> = members.iter().map(name).collect();
            lines.push(format!("(further cycles left out among {})", names.join(", ")));
        }
    }
    lines
}

fn check(files: &[(String, String)]) -> Result<(), String> {
    let lines = circles(&graph(files)?);
    if lines.is_empty() {
        Ok(())
    } else {
        Err(format!("module circles:\n    {}", lines.join("\n    ")))
    }
}

fn fixture(files: &[(&str, &str)]) -> Vec<(String, String)> {
    files.iter().map(|(relative, text)| (relative.to_string(), text.to_string())).collect()
}

fn targets(files: &[(&str, &str)], module: &str) -> Vec<String> {
    let graph = graph(&fixture(files)).unwrap();
    let key: Module = if module == "crate" { Vec::new() } else { module.split("::").map(str::to_string).collect() };
    graph[&key].iter().map(name).collect()
}

#[test]
fn no_module_circles() {
    let src = Path::new(env!("CARGO_MANIFEST_DIR")).join("src");
    let files = read_sources(&src).unwrap_or_else(|error| panic!("{error}"));
    if let Err(message) = check(&files) {
        panic!("{}: {message}", src.display());
    }
}

#[test]
fn direct_pair_is_found() {
    let files = fixture(&[
        ("main.rs", "mod a;\nmod b;\n"),
        ("a.rs", "use crate::b::Beta;\n"),
        ("b.rs", "pub fn go() { crate::a::run(); }\n"),
    ]);
    assert_eq!(circles(&graph(&files).unwrap()), ["a -> b -> a"]);
    assert!(check(&files).unwrap_err().contains("a -> b -> a"));
}

#[test]
fn three_module_circle_in_either_order() {
    let forward = [
        ("a.rs", "use crate::b::B;\n"),
        ("b.rs", "use crate::c::C;\n"),
        ("c.rs", "use crate::a::A;\n"),
        ("main.rs", ""),
    ];
    let mut reversed = forward;
    reversed.reverse();
    for files in [forward, reversed] {
        assert_eq!(circles(&graph(&fixture(&files)).unwrap()), ["a -> b -> c -> a"]);
    }

    let backward = [
        ("c.rs", "use crate::b::B;\n"),
        ("b.rs", "use crate::a::A;\n"),
        ("a.rs", "use crate::c::C;\n"),
        ("main.rs", ""),
    ];
    assert_eq!(circles(&graph(&fixture(&backward)).unwrap()), ["a -> c -> b -> a"]);
}

#[test]
fn grouped_import_gives_edge_to_each_submodule() {
    let files = [
        ("main.rs", ""),
        ("liberty/mod.rs", "pub mod parser;\npub mod writer;\npub struct Group;\n"),
        ("liberty/parser.rs", ""),
        ("liberty/writer.rs", ""),
        ("table.rs", ""),
        ("library.rs", "use crate::{\n    liberty::{parser, writer as out, Group},\n    table,\n};\n"),
    ];
    assert_eq!(targets(&files, "library"), ["liberty", "liberty::parser", "liberty::writer", "table"]);
}

#[test]
fn relative_paths_resolve_from_the_file() {
    let files = [
        ("main.rs", "fn main() { config::read(); }\n"),
        ("config.rs", ""),
        ("liberty/mod.rs", "pub mod writer;\nfn text() { writer::number(1.0); }\n"),
        (
            "liberty/writer.rs",
            "use super::Group;\nmod tests {\n    use super::*;\n    use super::super::table::T;\n}\n",
        ),
        ("liberty/table.rs", ""),
        ("spice/mod.rs", "pub use self::log::Measures;\n"),
        ("spice/log.rs", ""),
    ];
    assert_eq!(targets(&files, "crate"), ["config"]);
    assert_eq!(targets(&files, "liberty"), ["liberty::writer"]);
    assert_eq!(targets(&files, "liberty::writer"), ["liberty", "liberty::table"]);
    assert_eq!(targets(&files, "spice"), ["spice::log"]);
}

#[test]
fn comments_and_strings_give_no_edge() {
    let text = concat!(
        "// see crate::b::go\n",
        "/* crate::b::go /* nested */ crate::b::go */\n",
        "const NOTE: &str = \"say \\\"crate::b::go\\\"\";\n",
        "const RAW: &str = r#\"crate::b\"#;\n",
        "const QUOTE: char = '\"';\n",
        "fn first<'a>(text: &'a str) -> &'a str { crate::c::trim(text) }\n",
    );
    let files = [("main.rs", ""), ("a.rs", text), ("b.rs", "use crate::a::NOTE;\n"), ("c.rs", "")];
    assert_eq!(targets(&files, "a"), ["c"]);
    assert!(check(&fixture(&files)).is_ok());
}

#[test]
fn tree_without_circles_passes() {
    let files = fixture(&[
        ("main.rs", "mod base;\nmod kit;\nfn main() { base::run(); }\n"),
        ("base.rs", "use crate::kit::Kit;\npub fn run() { crate::kit::read(); }\nmod tests {\n    use super::*;\n}\n"),
        ("kit.rs", "pub struct Kit;\npub fn read() {}\n"),
    ]);
    assert_eq!(check(&files), Ok(()));
}

#[test]
fn missing_src_fails() {
    let folder = tempfile::tempdir().unwrap();
    let src = folder.path().join("src");
    let error = read_sources(&src).unwrap_err();
    assert!(error.contains(&src.display().to_string()), "{error}");
}

#[test]
fn unreadable_file_fails() {
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("broken.rs");
    fs::write(&path, [0xff, 0xfe, 0x00]).unwrap();
    let error = read_sources(folder.path()).unwrap_err();
    assert!(error.contains(&path.display().to_string()), "{error}");
}
