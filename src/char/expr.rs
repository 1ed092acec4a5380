//! Liberty function expressions

/// A parsed function over named inputs
#[derive(Clone, Debug, PartialEq)]
pub enum Expr {
    Const(bool),
    Input(usize),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

impl Expr {
    /// Parse a Liberty function over the given input names; ! binds
    /// tightest, then ^, then &, then |
    pub fn parse(text: &str, inputs: &[String]) -> Result<Expr, String> {
        let tokens = tokenize(text)?;
        let mut parser = Parser { tokens: &tokens, at: 0, inputs, text };
        let expr = parser.or()?;
        if parser.at != tokens.len() {
            return Err(format!("function '{text}': unexpected '{}'", tokens[parser.at]));
        }
        Ok(expr)
    }

    pub fn eval(&self, levels: &[bool]) -> bool {
        match self {
            Expr::Const(value) => *value,
            Expr::Input(index) => levels[*index],
            Expr::Not(inner) => !inner.eval(levels),
            Expr::And(a, b) => a.eval(levels) && b.eval(levels),
            Expr::Or(a, b) => a.eval(levels) || b.eval(levels),
            Expr::Xor(a, b) => a.eval(levels) ^ b.eval(levels),
        }
    }
}

fn tokenize(text: &str) -> Result<Vec<String>, String> {
    let mut tokens = Vec::new();
    let mut chars = text.chars().peekable();
    while let Some(&c) = chars.peek() {
        if c.is_whitespace() {
            chars.next();
        } else if "!&|^()*+'".contains(c) {
            tokens.push(c.to_string());
            chars.next();
        } else if c.is_ascii_alphanumeric() || c == '_' {
            let mut word = String::new();
            while let Some(&c) = chars.peek() {
                if c.is_ascii_alphanumeric() || c == '_' {
                    word.push(c);
                    chars.next();
                } else {
                    break;
                }
            }
            tokens.push(word);
        } else {
            return Err(format!("function '{text}': unexpected character '{c}'"));
        }
    }
    Ok(tokens)
}

struct Parser<'a> {
    tokens: &'a [String],
    at: usize,
    inputs: &'a [String],
    text: &'a str,
}

impl Parser<'_> {
    fn peek(&self) -> Option<&str> {
        self.tokens.get(self.at).map(String::as_str)
    }

    fn or(&mut self) -> Result<Expr, String> {
        let mut left = self.and()?;
        while matches!(self.peek(), Some("|") | Some("+")) {
            self.at += 1;
            left = Expr::Or(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Expr, String> {
        let mut left = self.xor()?;
        while matches!(self.peek(), Some("&") | Some("*")) {
            self.at += 1;
            left = Expr::And(Box::new(left), Box::new(self.xor()?));
        }
        Ok(left)
    }

    fn xor(&mut self) -> Result<Expr, String> {
        let mut left = self.unary()?;
        while self.peek() == Some("^") {
            self.at += 1;
            left = Expr::Xor(Box::new(left), Box::new(self.unary()?));
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Expr, String> {
        let Some(token) = self.tokens.get(self.at).map(String::as_str) else {
            return Err(format!("function '{}' ends early", self.text));
        };
        self.at += 1;
        let mut expr = match token {
            "!" => Expr::Not(Box::new(self.unary()?)),
            "(" => {
                let inner = self.or()?;
                if self.peek() != Some(")") {
                    return Err(format!("function '{}': missing ')'", self.text));
                }
                self.at += 1;
                inner
            }
            "0" => Expr::Const(false),
            "1" => Expr::Const(true),
            name => match self.inputs.iter().position(|input| input == name) {
                Some(index) => Expr::Input(index),
                None => return Err(format!("function '{}': '{name}' is not an input", self.text)),
            },
        };
        while self.peek() == Some("'") {
            self.at += 1;
            expr = Expr::Not(Box::new(expr));
        }
        Ok(expr)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn inputs() -> Vec<String> {
        ["A", "B", "CIN"].map(String::from).to_vec()
    }

    #[test]
    fn full_adder_functions() {
        let carry = Expr::parse("(A&B) | (A&CIN) | (B&CIN)", &inputs()).unwrap();
        let sum = Expr::parse("(A^B)^CIN", &inputs()).unwrap();
        for code in 0..8 {
            let levels = [code & 1 != 0, code & 2 != 0, code & 4 != 0];
            let ones = levels.iter().filter(|&&level| level).count();
            assert_eq!(carry.eval(&levels), ones >= 2, "carry at {levels:?}");
            assert_eq!(sum.eval(&levels), ones % 2 == 1, "sum at {levels:?}");
        }
    }

    #[test]
    fn precedence() {
        let expr = Expr::parse("!A | B & CIN", &inputs()).unwrap();
        assert!(expr.eval(&[false, false, false]));
        assert!(!expr.eval(&[true, true, false]));
        assert!(expr.eval(&[true, true, true]));
    }

    #[test]
    fn bad_functions_are_refused() {
        for (text, says) in [
            ("A & D", "'D' is not an input"),
            ("(A | B", "missing ')'"),
            ("A &", "ends early"),
            ("A B", "unexpected 'B'"),
            ("A % B", "unexpected character"),
        ] {
            let error = Expr::parse(text, &inputs()).unwrap_err();
            assert!(error.contains(says), "{text}: {error}");
        }
    }
}
