pub mod parser;
pub mod writer;

use serde::{Deserialize, Serialize};

/// a simple attribute value; numbers keep the text they were read from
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
