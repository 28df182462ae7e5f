use std::fmt::Write;

use super::{number, Group, Item, Value};

const INDENT: &str = "    ";

pub fn write(group: &Group) -> String {
    let mut text = String::new();
    write_group(&mut text, group, 0);
    text
}

fn write_value(text: &mut String, value: &Value) {
    match value {
        Value::Number(value) => text.push_str(&number(*value)),
        Value::Str(value) => {
            text.push('"');
            text.push_str(value);
            text.push('"');
        }
        Value::Word(value) => text.push_str(value),
    }
}

fn write_group(text: &mut String, group: &Group, depth: usize) {
    let indent = INDENT.repeat(depth);
    let _ = write!(text, "{indent}{} (", group.kind);
    write_list(text, &group.names, ", ");
    text.push_str(") {\n");

    for item in &group.items {
        match item {
            Item::Attribute { name, value } => {
                let _ = write!(text, "{indent}{INDENT}{name} : ");
                write_value(text, value);
                text.push_str(";\n");
            }
            Item::Complex { name, values } => {
                let _ = write!(text, "{indent}{INDENT}{name}(");
                // table rows go one a line, as the kit writes them
                let rows = values.len() > 1 && values.iter().all(|value| matches!(value, Value::Str(_)));
                if rows {
                    write_list(text, values, &format!(", \\\n{indent}{INDENT}{INDENT}"));
                } else {
                    write_list(text, values, ", ");
                }
                text.push_str(");\n");
            }
            Item::Group(child) => write_group(text, child, depth + 1),
        }
    }

    let _ = writeln!(text, "{indent}}}");
}

fn write_list(text: &mut String, values: &[Value], separator: &str) {
    for (index, value) in values.iter().enumerate() {
        if index > 0 {
            text.push_str(separator);
        }
        write_value(text, value);
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn numbers_read_back_exactly() {
        for value in
            [0.0, 1.0, -0.0036723, 0.1224745, 1e-18, 2.5e-7, 1.8, 1e20, 0.1 + 0.2, f64::MIN_POSITIVE, -123456.789]
        {
            let text = number(value);
            assert_eq!(text.parse::<f64>().unwrap(), value, "{text}");
        }
        assert_eq!(number(1.5), "1.5");
        assert_eq!(number(1e-18), "1e-18");
    }

    #[test]
    fn a_garbled_list_fails() {
        let mut table = Group::new("cell_rise", vec!["del_1_2_2".into()]);
        table.push_complex("index_1", vec!["0.01, 0.1x".into()]).push_complex("values", Vec::new());
        assert!(format!("{:#}", table.list("index_1").unwrap_err()).contains("\"0.1x\" is not a number"));
        assert!(table.rows("values").is_err());
        assert!(table.list("index_2").is_err());
    }
}
