//! Boolean expressions in Liberty's syntax: ! and ' for NOT, & or a space for AND, | and + for OR, ^ for XOR.

use std::collections::BTreeMap;

#[derive(Clone, Debug, PartialEq)]
pub enum Expr {
    Const(bool),
    Pin(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Name(String),
    Not,
    Postfix,
    And,
    Or,
    Xor,
    Open,
    Close,
}

fn tokens(text: &str) -> Result<Vec<Token>, String> {
    let mut raw = Vec::new();
    let chars: Vec<char> = text.chars().collect();
    let mut i = 0;
    while i < chars.len() {
        let c = chars[i];
        match c {
            ' ' | '\t' => {}
            '!' => raw.push(Token::Not),
            '\'' => raw.push(Token::Postfix),
            '&' | '*' => raw.push(Token::And),
            '|' | '+' => raw.push(Token::Or),
            '^' => raw.push(Token::Xor),
            '(' => raw.push(Token::Open),
            ')' => raw.push(Token::Close),
            c if c.is_ascii_alphanumeric() || c == '_' => {
                let start = i;
                while i + 1 < chars.len() && (chars[i + 1].is_ascii_alphanumeric() || chars[i + 1] == '_') {
                    i += 1;
                }
                raw.push(Token::Name(chars[start..=i].iter().collect()));
            }
            _ => return Err(format!("unexpected '{c}' in expression \"{text}\"")),
        }
        i += 1;
    }

    // two operands side by side are an AND
    let mut out = Vec::with_capacity(raw.len());
    for t in raw {
        let left = matches!(out.last(), Some(Token::Name(_)) | Some(Token::Close) | Some(Token::Postfix));
        let right = matches!(t, Token::Name(_) | Token::Open | Token::Not);
        if left && right {
            out.push(Token::And);
        }
        out.push(t);
    }
    Ok(out)
}

struct Parser {
    tokens: Vec<Token>,
    at: usize,
}

impl Parser {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.at)
    }

    // Liberty's precedence: NOT, then XOR, then AND, then OR
    fn or(&mut self) -> Result<Expr, String> {
        let mut left = self.and()?;
        while self.peek() == Some(&Token::Or) {
            self.at += 1;
            left = Expr::Or(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Expr, String> {
        let mut left = self.xor()?;
        while self.peek() == Some(&Token::And) {
            self.at += 1;
            left = Expr::And(Box::new(left), Box::new(self.xor()?));
        }
        Ok(left)
    }

    fn xor(&mut self) -> Result<Expr, String> {
        let mut left = self.unary()?;
        while self.peek() == Some(&Token::Xor) {
            self.at += 1;
            left = Expr::Xor(Box::new(left), Box::new(self.unary()?));
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Expr, String> {
        let mut e = match self.tokens.get(self.at).cloned() {
            Some(Token::Not) => {
                self.at += 1;
                Expr::Not(Box::new(self.unary()?))
            }
            Some(Token::Open) => {
                self.at += 1;
                let inner = self.or()?;
                if self.peek() != Some(&Token::Close) {
                    return Err("missing ')'".into());
                }
                self.at += 1;
                inner
            }
            Some(Token::Name(n)) => {
                self.at += 1;
                match n.as_str() {
                    "0" => Expr::Const(false),
                    "1" => Expr::Const(true),
                    _ if n.chars().next().unwrap().is_ascii_digit() => return Err(format!("bad operand '{n}'")),
                    _ => Expr::Pin(n),
                }
            }
            other => return Err(format!("expected an operand, found {other:?}")),
        };
        while self.peek() == Some(&Token::Postfix) {
            self.at += 1;
            e = Expr::Not(Box::new(e));
        }
        Ok(e)
    }
}

impl Expr {
    pub fn parse(text: &str) -> Result<Expr, String> {
        let mut p = Parser { tokens: tokens(text)?, at: 0 };
        let e = p.or()?;
        if p.at != p.tokens.len() {
            return Err(format!("trailing tokens in expression \"{text}\""));
        }
        Ok(e)
    }

    pub fn eval(&self, values: &BTreeMap<String, bool>) -> Result<bool, String> {
        Ok(match self {
            Expr::Const(b) => *b,
            Expr::Pin(p) => *values.get(p).ok_or_else(|| format!("pin {p} has no value"))?,
            Expr::Not(a) => !a.eval(values)?,
            Expr::And(a, b) => a.eval(values)? && b.eval(values)?,
            Expr::Or(a, b) => a.eval(values)? || b.eval(values)?,
            Expr::Xor(a, b) => a.eval(values)? ^ b.eval(values)?,
        })
    }

    pub fn pins(&self, out: &mut Vec<String>) {
        match self {
            Expr::Const(_) => {}
            Expr::Pin(p) => {
                if !out.contains(p) {
                    out.push(p.clone());
                }
            }
            Expr::Not(a) => a.pins(out),
            Expr::And(a, b) | Expr::Or(a, b) | Expr::Xor(a, b) => {
                a.pins(out);
                b.pins(out);
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn at(pairs: &[(&str, bool)]) -> BTreeMap<String, bool> {
        pairs.iter().map(|(k, v)| (k.to_string(), *v)).collect()
    }

    #[test]
    fn operators_and_precedence() {
        let e = Expr::parse("!S&A0 | S&A1").unwrap();
        assert!(e.eval(&at(&[("S", false), ("A0", true), ("A1", false)])).unwrap());
        assert!(!e.eval(&at(&[("S", true), ("A0", true), ("A1", false)])).unwrap());
        let e = Expr::parse("(A B)'").unwrap();
        assert!(!e.eval(&at(&[("A", true), ("B", true)])).unwrap());
        assert!(e.eval(&at(&[("A", true), ("B", false)])).unwrap());
        let e = Expr::parse("A^B").unwrap();
        assert!(e.eval(&at(&[("A", true), ("B", false)])).unwrap());
        assert!(!e.eval(&at(&[("A", true), ("B", true)])).unwrap());
        // XOR binds tighter than AND: A&(B^C), not (A&B)^C
        let e = Expr::parse("A&B^C").unwrap();
        assert!(!e.eval(&at(&[("A", false), ("B", true), ("C", true)])).unwrap());
        assert!(e.eval(&at(&[("A", true), ("B", false), ("C", true)])).unwrap());
    }

    #[test]
    fn garbled_expressions_fail() {
        for text in ["A &", "(A | B", "A $ B", "", "A)"] {
            assert!(Expr::parse(text).is_err(), "{text}");
        }
    }

    #[test]
    fn unknown_pin_fails_evaluation() {
        let e = Expr::parse("A & B").unwrap();
        assert!(e.eval(&at(&[("A", true)])).is_err());
    }
}
