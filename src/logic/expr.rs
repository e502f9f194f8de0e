use anyhow::{Result, anyhow, bail};
use std::collections::{BTreeSet, HashMap};


#[derive(Debug, Clone, PartialEq)]
pub enum Expr {
    Constant(bool),
    Pin(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

impl Expr {
    pub fn eval(&self, values: &HashMap<String, bool>) -> Result<bool> {
        Ok(match self {
            Expr::Constant(value) => *value,
            Expr::Pin(name) => *values.get(name).ok_or_else(|| anyhow!("no value for pin {name}"))?,
            Expr::Not(inner) => !inner.eval(values)?,
            Expr::And(a, b) => a.eval(values)? && b.eval(values)?,
            Expr::Or(a, b) => a.eval(values)? || b.eval(values)?,
            Expr::Xor(a, b) => a.eval(values)? ^ b.eval(values)?,
        })
    }

    pub fn pins(&self, into: &mut BTreeSet<String>) {
        match self {
            Expr::Constant(_) => {}
            Expr::Pin(name) => {
                into.insert(name.clone());
            }
            Expr::Not(inner) => inner.pins(into),
            Expr::And(a, b) | Expr::Or(a, b) | Expr::Xor(a, b) => {
                a.pins(into);
                b.pins(into);
            }
        }
    }
}

/// Liberty boolean expressions: ! and postfix ' for NOT, & * and juxtaposition for AND,
/// ^ for XOR, | and + for OR.
pub fn parse_expr(text: &str) -> Result<Expr> {
    let tokens = tokenize(text)?;
    let mut position = 0;
    let expr = parse_or(&tokens, &mut position)?;
    if position != tokens.len() {
        bail!("unexpected {:?} in function {text:?}", tokens[position]);
    }
    Ok(expr)
}

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Name(String),
    Op(char),
}

fn tokenize(text: &str) -> Result<Vec<Token>> {
    let mut tokens = Vec::new();
    let chars: Vec<char> = text.chars().collect();
    let mut i = 0;
    while i < chars.len() {
        let c = chars[i];
        if c.is_whitespace() {
            i += 1;
        } else if "!&*|+^()'".contains(c) {
            tokens.push(Token::Op(c));
            i += 1;
        } else if c.is_ascii_alphanumeric() || c == '_' || c == '[' || c == ']' {
            let start = i;
            while i < chars.len() && (chars[i].is_ascii_alphanumeric() || "_[]".contains(chars[i])) {
                i += 1;
            }
            tokens.push(Token::Name(chars[start..i].iter().collect()));
        } else {
            bail!("unexpected character {c:?} in function {text:?}");
        }
    }
    if tokens.is_empty() {
        bail!("empty function");
    }
    Ok(tokens)
}

fn parse_or(tokens: &[Token], position: &mut usize) -> Result<Expr> {
    let mut left = parse_xor(tokens, position)?;
    while matches!(tokens.get(*position), Some(Token::Op('|' | '+'))) {
        *position += 1;
        let right = parse_xor(tokens, position)?;
        left = Expr::Or(Box::new(left), Box::new(right));
    }
    Ok(left)
}

fn parse_xor(tokens: &[Token], position: &mut usize) -> Result<Expr> {
    let mut left = parse_and(tokens, position)?;
    while matches!(tokens.get(*position), Some(Token::Op('^'))) {
        *position += 1;
        let right = parse_and(tokens, position)?;
        left = Expr::Xor(Box::new(left), Box::new(right));
    }
    Ok(left)
}

fn parse_and(tokens: &[Token], position: &mut usize) -> Result<Expr> {
    let mut left = parse_unary(tokens, position)?;
    loop {
        match tokens.get(*position) {
            Some(Token::Op('&' | '*')) => {
                *position += 1;
            }
            Some(Token::Name(_)) | Some(Token::Op('!' | '(')) => {}
            _ => break,
        }
        let right = parse_unary(tokens, position)?;
        left = Expr::And(Box::new(left), Box::new(right));
    }
    Ok(left)
}

fn parse_unary(tokens: &[Token], position: &mut usize) -> Result<Expr> {
    let mut expr = match tokens.get(*position) {
        Some(Token::Op('!')) => {
            *position += 1;
            Expr::Not(Box::new(parse_unary(tokens, position)?))
        }
        Some(Token::Op('(')) => {
            *position += 1;
            let inner = parse_or(tokens, position)?;
            if tokens.get(*position) != Some(&Token::Op(')')) {
                bail!("missing ) in function");
            }
            *position += 1;
            inner
        }
        Some(Token::Name(name)) => {
            *position += 1;
            match name.as_str() {
                "0" => Expr::Constant(false),
                "1" => Expr::Constant(true),
                _ => Expr::Pin(name.clone()),
            }
        }
        other => bail!("unexpected {other:?} in function"),
    };
    while tokens.get(*position) == Some(&Token::Op('\'')) {
        *position += 1;
        expr = Expr::Not(Box::new(expr));
    }
    Ok(expr)
}
