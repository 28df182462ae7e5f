use std::fmt::Write;

use super::{Group, Item, Value};

const INDENT: &str = "    ";

pub fn write(group: &Group) -> String {
    let mut text = String::new();
    write_group(&mut text, group, 0);
    text
}

/// the shortest text that reads back as the same f64
pub fn number(number: f64) -> String {
    assert!(number.is_finite(), "a Liberty number must be finite, not {number}");
    let size = number.abs();
    if size == 0.0 || (1e-5..1e16).contains(&size) {
        format!("{number}")
    } else {
        format!("{number:e}")
    }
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
    fn built_library_reads_back() {
        let mut library = Group::new("library", vec!["built".into()]);
        library.push_complex("technology", vec!["cmos".into()]).push_attr("nom_voltage", 1.8);
        let cell = library.push_group(Group::new("cell", vec!["inv".into()]));
        cell.push_attr("area", 3.7536);
        let pin = cell.push_group(Group::new("pin", vec!["Y".into()]));
        pin.push_attr("direction", Value::Word("output".into()));
        let timing = pin.push_group(Group::new("timing", Vec::new()));
        let table = timing.push_group(Group::new("cell_rise", vec!["del_1_2_2".into()]));
        table.push_list("index_1", &[0.01, 1.5]).push_rows("values", &[vec![0.1, 1e-7], vec![-0.3, 0.1 + 0.2]]);

        let text = write(&library);
        assert!(text.contains("        pin (\"Y\") {\n            direction : output;\n"), "{text}");
        assert!(text.contains("values(\"0.1, 1e-7\", \\\n"), "{text}");
        let read = crate::liberty::parser::parse(&text).unwrap();
        assert_eq!(read, library);
        let rows = read.group("cell", "inv").unwrap().group("pin", "Y").unwrap().groups("timing").next().unwrap();
        assert_eq!(rows.group("cell_rise", "del_1_2_2").unwrap().rows("values").unwrap()[1], [-0.3, 0.1 + 0.2]);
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
