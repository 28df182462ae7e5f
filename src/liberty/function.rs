use anyhow::{bail, Context, Result};

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Name(String),
    Constant(bool),
    Not,
    Prime,
    And,
    Or,
    Xor,
    Open,
    Close,
}

/// a Liberty function: `!` and postfix `'` bind first, then `^`, then `&`, `*` or a space, then `|` or `+`
#[derive(Clone, Debug, PartialEq)]
pub enum Expression {
    Constant(bool),
    Variable(String),
    Not(Box<Expression>),
    And(Box<Expression>, Box<Expression>),
    Or(Box<Expression>, Box<Expression>),
    Xor(Box<Expression>, Box<Expression>),
}

impl Expression {
    pub fn parse(text: &str) -> Result<Expression> {
        let tokens = tokens(text)?;
        if tokens.is_empty() {
            bail!("the function is empty");
        }
        let mut parser = Parser { tokens: &tokens, position: 0, text };
        let expression = parser.or()?;
        if parser.position != tokens.len() {
            bail!("function {text}: unexpected {:?} after a complete expression", tokens[parser.position]);
        }
        Ok(expression)
    }

    pub fn evaluate(&self, value: &dyn Fn(&str) -> Option<bool>) -> Result<bool> {
        Ok(match self {
            Expression::Constant(constant) => *constant,
            Expression::Variable(name) => {
                value(name).with_context(|| format!("the function names {name}, which is not an input"))?
            }
            Expression::Not(inner) => !inner.evaluate(value)?,
            Expression::And(left, right) => left.evaluate(value)? & right.evaluate(value)?,
            Expression::Or(left, right) => left.evaluate(value)? | right.evaluate(value)?,
            Expression::Xor(left, right) => left.evaluate(value)? ^ right.evaluate(value)?,
        })
    }

    /// the value at a state whose bit i is inputs[i]
    pub fn evaluate_state(&self, inputs: &[String], state: usize) -> Result<bool> {
        self.evaluate(&|name| inputs.iter().position(|input| input == name).map(|index| state >> index & 1 == 1))
    }
}

fn tokens(text: &str) -> Result<Vec<Token>> {
    let characters: Vec<char> = text.chars().collect();
    let mut tokens = Vec::new();
    let mut index = 0;
    while index < characters.len() {
        let character = characters[index];
        let token = match character {
            _ if character.is_whitespace() => {
                index += 1;
                continue;
            }
            '!' => Token::Not,
            '\'' => Token::Prime,
            '&' | '*' => Token::And,
            '|' | '+' => Token::Or,
            '^' => Token::Xor,
            '(' => Token::Open,
            ')' => Token::Close,
            '0' => Token::Constant(false),
            '1' => Token::Constant(true),
            _ if character.is_ascii_alphabetic() || character == '_' => {
                let start = index;
                while index < characters.len()
                    && (characters[index].is_ascii_alphanumeric() || characters[index] == '_')
                {
                    index += 1;
                }
                tokens.push(Token::Name(characters[start..index].iter().collect()));
                continue;
            }
            _ => bail!("function {text}: unexpected character {character:?} at {}", index + 1),
        };
        tokens.push(token);
        index += 1;
    }
    Ok(tokens)
}

struct Parser<'a> {
    tokens: &'a [Token],
    position: usize,
    text: &'a str,
}

impl Parser<'_> {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.position)
    }

    fn or(&mut self) -> Result<Expression> {
        let mut left = self.and()?;
        while self.peek() == Some(&Token::Or) {
            self.position += 1;
            left = Expression::Or(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    /// a space between two operands is an and
    fn and(&mut self) -> Result<Expression> {
        let mut left = self.xor()?;
        loop {
            match self.peek() {
                Some(Token::And) => self.position += 1,
                Some(Token::Name(_) | Token::Constant(_) | Token::Not | Token::Open) => {}
                _ => return Ok(left),
            }
            left = Expression::And(Box::new(left), Box::new(self.xor()?));
        }
    }

    fn xor(&mut self) -> Result<Expression> {
        let mut left = self.unary()?;
        while self.peek() == Some(&Token::Xor) {
            self.position += 1;
            left = Expression::Xor(Box::new(left), Box::new(self.unary()?));
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Expression> {
        if self.peek() == Some(&Token::Not) {
            self.position += 1;
            return Ok(Expression::Not(Box::new(self.unary()?)));
        }
        let mut operand = self.primary()?;
        while self.peek() == Some(&Token::Prime) {
            self.position += 1;
            operand = Expression::Not(Box::new(operand));
        }
        Ok(operand)
    }

    fn primary(&mut self) -> Result<Expression> {
        let token = self.peek().cloned();
        self.position += 1;
        match token {
            Some(Token::Name(name)) => Ok(Expression::Variable(name)),
            Some(Token::Constant(value)) => Ok(Expression::Constant(value)),
            Some(Token::Open) => {
                let inner = self.or()?;
                if self.peek() != Some(&Token::Close) {
                    bail!("function {}: a parenthesis is not closed", self.text);
                }
                self.position += 1;
                Ok(inner)
            }
            Some(other) => bail!("function {}: unexpected {other:?} where an operand belongs", self.text),
            None => bail!("function {}: an operand is missing at the end", self.text),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn liberty_functions() {
        let inputs: Vec<String> = ["A", "B", "C"].iter().map(|name| name.to_string()).collect();
        let table = |text: &str| -> Vec<bool> {
            let expression = Expression::parse(text).unwrap();
            (0..8).map(|state| expression.evaluate_state(&inputs, state).unwrap()).collect()
        };
        let reference = |rule: fn(bool, bool, bool) -> bool| -> Vec<bool> {
            (0..8).map(|state| rule(state & 1 == 1, state & 2 == 2, state & 4 == 4)).collect()
        };

        assert_eq!(table("!A"), reference(|a, _, _| !a));
        assert_eq!(table("A'"), reference(|a, _, _| !a));
        assert_eq!(table("(A&B)'"), reference(|a, b, _| !(a && b)));
        assert_eq!(table("A&B"), reference(|a, b, _| a && b));
        assert_eq!(table("A*B"), reference(|a, b, _| a && b));
        assert_eq!(table("A B"), reference(|a, b, _| a && b));
        assert_eq!(table("A|B"), reference(|a, b, _| a || b));
        assert_eq!(table("A+B"), reference(|a, b, _| a || b));
        assert_eq!(table("A^B"), reference(|a, b, _| a ^ b));
        assert_eq!(table("1"), reference(|_, _, _| true));
        assert_eq!(table("A&0"), reference(|_, _, _| false));
        assert_eq!(table("A|B&C"), reference(|a, b, c| a || (b && c)));
        assert_eq!(table("A&B^C"), reference(|a, b, c| a && (b ^ c)));
        assert_eq!(table("(A|B)&C"), reference(|a, b, c| (a || b) && c));
        assert_eq!(table("!A^B"), reference(|a, b, _| !a ^ b));
        assert_eq!(table("A !B + C'"), reference(|a, b, c| (a && !b) || !c));

        for (text, expected) in [
            ("", "empty"),
            ("(A&B", "not closed"),
            ("A&", "missing at the end"),
            ("A)", "unexpected Close"),
            ("A % B", "unexpected character"),
            ("A&|B", "unexpected Or"),
        ] {
            let error = Expression::parse(text).unwrap_err().to_string();
            assert!(error.contains(expected), "{text}: {error}");
        }
    }
}
