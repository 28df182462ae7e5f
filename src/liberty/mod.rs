pub mod function;
pub mod parser;
pub mod table;
pub mod writer;

use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};

/// a simple attribute value or an argument; quoted text is a Str, unquoted text a Word
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub enum Value {
    Number(f64),
    Str(String),
    Word(String),
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub enum Item {
    Attribute { name: String, value: Value },
    Complex { name: String, values: Vec<Value> },
    Group(Group),
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Group {
    pub kind: String,
    pub names: Vec<Value>,
    pub items: Vec<Item>,
}

impl Value {
    /// a quoted list such as index_1 takes, "0.01, 0.02"
    pub fn numbers(numbers: &[f64]) -> Value {
        let text: Vec<String> = numbers.iter().map(|value| number(*value)).collect();
        Value::Str(text.join(", "))
    }

    /// the text of a Str or Word
    pub fn text(&self) -> Option<&str> {
        match self {
            Value::Str(text) | Value::Word(text) => Some(text),
            Value::Number(_) => None,
        }
    }

    /// a Number, or a Str or Word that reads as one
    pub fn number(&self) -> Option<f64> {
        match self {
            Value::Number(number) => Some(*number),
            Value::Str(text) | Value::Word(text) => text.trim().parse().ok().filter(|number: &f64| number.is_finite()),
        }
    }

    /// the numbers of a quoted list, "0.01, 0.02"
    pub fn list(&self) -> Result<Vec<f64>> {
        match self {
            Value::Number(number) => Ok(vec![*number]),
            Value::Str(text) | Value::Word(text) => text
                .split(',')
                .map(|field| {
                    let number = field.trim().parse::<f64>().ok().filter(|number| number.is_finite());
                    number.ok_or_else(|| anyhow!("{:?} is not a number", field.trim()))
                })
                .collect(),
        }
    }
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

impl From<f64> for Value {
    fn from(number: f64) -> Value {
        Value::Number(number)
    }
}

impl From<&str> for Value {
    fn from(text: &str) -> Value {
        Value::Str(text.to_string())
    }
}

impl From<String> for Value {
    fn from(text: String) -> Value {
        Value::Str(text)
    }
}

impl Group {
    pub fn new(kind: &str, names: Vec<Value>) -> Group {
        Group { kind: kind.to_string(), names, items: Vec::new() }
    }

    /// the first name as text, "" for an unnamed group
    pub fn name(&self) -> &str {
        self.names.first().and_then(Value::text).unwrap_or("")
    }

    /// the group kind and name for error messages
    pub fn label(&self) -> String {
        format!("{} ({})", self.kind, self.name())
    }

    pub fn push_attr(&mut self, name: &str, value: impl Into<Value>) -> &mut Group {
        self.items.push(Item::Attribute { name: name.to_string(), value: value.into() });
        self
    }

    pub fn push_complex(&mut self, name: &str, values: Vec<Value>) -> &mut Group {
        self.items.push(Item::Complex { name: name.to_string(), values });
        self
    }

    /// index_1 and the like, one quoted list
    pub fn push_list(&mut self, name: &str, numbers: &[f64]) -> &mut Group {
        self.push_complex(name, vec![Value::numbers(numbers)])
    }

    /// values of a two-dimensional table, one quoted list a row
    pub fn push_rows(&mut self, name: &str, rows: &[Vec<f64>]) -> &mut Group {
        self.push_complex(name, rows.iter().map(|row| Value::numbers(row)).collect())
    }

    /// adds the group and returns it for filling
    pub fn push_group(&mut self, group: Group) -> &mut Group {
        self.items.push(Item::Group(group));
        match self.items.last_mut() {
            Some(Item::Group(group)) => group,
            _ => unreachable!(),
        }
    }

    /// the first simple attribute of that name
    pub fn attr(&self, name: &str) -> Option<&Value> {
        self.items.iter().find_map(|item| match item {
            Item::Attribute { name: key, value } if key == name => Some(value),
            _ => None,
        })
    }

    pub fn text(&self, name: &str) -> Option<&str> {
        self.attr(name).and_then(Value::text)
    }

    /// a numeric attribute that must be present
    pub fn number(&self, name: &str) -> Result<f64> {
        let value = self.attr(name).ok_or_else(|| anyhow!("{} has no {name}", self.label()))?;
        value.number().ok_or_else(|| anyhow!("{name} of {} is not a number: {value:?}", self.label()))
    }

    /// a numeric attribute that may be absent but is a number when present
    pub fn number_opt(&self, name: &str) -> Result<Option<f64>> {
        match self.attr(name) {
            Some(_) => self.number(name).map(Some),
            None => Ok(None),
        }
    }

    /// the values of every complex attribute of that name, in file order
    pub fn complexes<'a>(&'a self, name: &'a str) -> impl Iterator<Item = &'a [Value]> + 'a {
        self.items.iter().filter_map(move |item| match item {
            Item::Complex { name: key, values } if key == name => Some(values.as_slice()),
            _ => None,
        })
    }

    pub fn complex(&self, name: &str) -> Option<&[Value]> {
        self.items.iter().find_map(|item| match item {
            Item::Complex { name: key, values } if key == name => Some(values.as_slice()),
            _ => None,
        })
    }

    /// child groups of one kind, in file order
    pub fn groups<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.items.iter().filter_map(move |item| match item {
            Item::Group(group) if group.kind == kind => Some(group),
            _ => None,
        })
    }

    pub fn group(&self, kind: &str, name: &str) -> Option<&Group> {
        self.items.iter().find_map(|item| match item {
            Item::Group(group) if group.kind == kind && group.name() == name => Some(group),
            _ => None,
        })
    }

    /// a one-dimensional table attribute, index_1("0.01, 0.02")
    pub fn list(&self, name: &str) -> Result<Vec<f64>> {
        let values = self.complex(name).ok_or_else(|| anyhow!("{} has no {name}", self.label()))?;
        let mut numbers = Vec::new();
        for value in values {
            numbers.extend(value.list().with_context(|| format!("{name} of {}", self.label()))?);
        }
        Ok(numbers)
    }

    /// a two-dimensional table attribute, values("a, b", "c, d"), one row an argument
    pub fn rows(&self, name: &str) -> Result<Vec<Vec<f64>>> {
        let values = self.complex(name).ok_or_else(|| anyhow!("{} has no {name}", self.label()))?;
        let rows = values
            .iter()
            .map(|value| value.list().with_context(|| format!("{name} of {}", self.label())))
            .collect::<Result<Vec<_>>>()?;
        if rows.is_empty() {
            bail!("{name} of {} is empty", self.label());
        }
        Ok(rows)
    }
}
