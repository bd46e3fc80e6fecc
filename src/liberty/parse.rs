use anyhow::{Context, Result, anyhow, bail};
use std::path::Path;

// TREE

#[derive(Clone, Debug, PartialEq)]
pub enum Value {
    Simple(String),       // name : value ;
    Complex(Vec<String>), // name (a, b, ...) ;
}

#[derive(Clone, Debug, PartialEq)]
pub struct Group {
    pub kind: String,
    pub args: Vec<String>,
    pub attrs: Vec<(String, Value)>,
    pub groups: Vec<Group>,
    pub line: usize,
}

impl Group {
    pub fn attr(&self, key: &str) -> Option<&Value> {
        self.attrs
            .iter()
            .find(|(name, _)| name == key)
            .map(|(_, value)| value)
    }

    pub fn simple(&self, key: &str) -> Option<&str> {
        self.attrs.iter().find_map(|(name, value)| match value {
            Value::Simple(text) if name == key => Some(text.as_str()),
            _ => None,
        })
    }

    pub fn complex(&self, key: &str) -> Option<&[String]> {
        self.attrs.iter().find_map(|(name, value)| match value {
            Value::Complex(items) if name == key => Some(items.as_slice()),
            _ => None,
        })
    }

    pub fn groups_of<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |group| group.kind == kind)
    }

    pub fn name(&self) -> Option<&str> {
        self.args.first().map(String::as_str)
    }
}

// ENTRY POINTS

pub fn parse_file(path: &Path) -> Result<Group> {
    let bytes = std::fs::read(path).with_context(|| format!("cannot read {}", path.display()))?;
    let text = String::from_utf8(bytes)
        .map_err(|error| anyhow!("{}: not UTF-8 text ({error})", path.display()))?;
    parse_str(&text, &path.display().to_string())
}

/// Parses a whole Liberty file into its `library` group; `source` names the file in errors.
pub fn parse_str(text: &str, source: &str) -> Result<Group> {
    let mut parser = Parser {
        lexer: Lexer::new(text, source),
        peeked: None,
    };

    let first = parser.next()?;
    let library = match first.kind {
        TokenKind::Word(ref word) if word == "library" => {
            match parser.statement(word.clone(), first.line)? {
                Statement::Group(group) => group,
                Statement::Attribute(..) => {
                    return Err(parser.error_at(first.line, "expected a library group"));
                }
            }
        }
        TokenKind::End => bail!("{source}: no library group"),
        _ => return Err(parser.error_at(first.line, "expected a library group")),
    };

    let after = parser.next()?;
    if after.kind != TokenKind::End {
        return Err(parser.error_at(
            after.line,
            &format!("stray {} after the library group", after.kind.describe()),
        ));
    }
    Ok(library)
}

// PARSER

enum Statement {
    Group(Group),
    Attribute(String, Value),
}

struct Parser<'a> {
    lexer: Lexer<'a>,
    peeked: Option<Token>,
}

impl Parser<'_> {
    fn next(&mut self) -> Result<Token> {
        match self.peeked.take() {
            Some(token) => Ok(token),
            None => self.lexer.token(),
        }
    }

    fn peek(&mut self) -> Result<&Token> {
        if self.peeked.is_none() {
            self.peeked = Some(self.lexer.token()?);
        }
        Ok(self.peeked.as_ref().unwrap())
    }

    fn error_at(&self, line: usize, message: &str) -> anyhow::Error {
        anyhow!("{}:{line}: {message}", self.lexer.source)
    }

    fn expect(&mut self, punct: u8) -> Result<Token> {
        let token = self.next()?;
        if token.kind != TokenKind::Punct(punct) {
            return Err(self.error_at(
                token.line,
                &format!(
                    "expected '{}', found {}",
                    punct as char,
                    token.kind.describe()
                ),
            ));
        }
        Ok(token)
    }

    fn statement(&mut self, name: String, line: usize) -> Result<Statement> {
        let token = self.next()?;
        match token.kind {
            TokenKind::Punct(b':') => {
                let value = self.next()?;
                let text = match value.kind {
                    TokenKind::Word(text) | TokenKind::Str(text) => text,
                    other => {
                        return Err(self.error_at(
                            value.line,
                            &format!("expected a value for {name}, found {}", other.describe()),
                        ));
                    }
                };
                self.expect(b';')?;
                Ok(Statement::Attribute(name, Value::Simple(text)))
            }
            TokenKind::Punct(b'(') => {
                let args = self.arguments(&name)?;
                let after = self.next()?;
                match after.kind {
                    TokenKind::Punct(b';') => Ok(Statement::Attribute(name, Value::Complex(args))),
                    TokenKind::Punct(b'{') => {
                        let mut group = Group {
                            kind: name,
                            args,
                            attrs: Vec::new(),
                            groups: Vec::new(),
                            line,
                        };
                        self.body(&mut group)?;
                        Ok(Statement::Group(group))
                    }
                    other => Err(self.error_at(
                        after.line,
                        &format!(
                            "expected ';' or '{{' after {name} (...), found {}",
                            other.describe()
                        ),
                    )),
                }
            }
            other => Err(self.error_at(
                token.line,
                &format!(
                    "expected ':' or '(' after {name}, found {}",
                    other.describe()
                ),
            )),
        }
    }

    fn arguments(&mut self, name: &str) -> Result<Vec<String>> {
        let mut args = Vec::new();
        if self.peek()?.kind == TokenKind::Punct(b')') {
            self.next()?;
            return Ok(args);
        }
        loop {
            let token = self.next()?;
            match token.kind {
                TokenKind::Word(text) | TokenKind::Str(text) => args.push(text),
                other => {
                    return Err(self.error_at(
                        token.line,
                        &format!("expected an argument of {name}, found {}", other.describe()),
                    ));
                }
            }
            let separator = self.next()?;
            match separator.kind {
                TokenKind::Punct(b',') => continue,
                TokenKind::Punct(b')') => return Ok(args),
                other => {
                    return Err(self.error_at(
                        separator.line,
                        &format!(
                            "expected ',' or ')' in {name} (...), found {}",
                            other.describe()
                        ),
                    ));
                }
            }
        }
    }

    fn body(&mut self, group: &mut Group) -> Result<()> {
        loop {
            let token = self.next()?;
            match token.kind {
                TokenKind::Punct(b'}') => return Ok(()),
                TokenKind::Word(name) => match self.statement(name, token.line)? {
                    Statement::Group(child) => group.groups.push(child),
                    Statement::Attribute(key, value) => group.attrs.push((key, value)),
                },
                TokenKind::End => {
                    return Err(self.error_at(
                        group.line,
                        &format!(
                            "group {} ({}) is not closed",
                            group.kind,
                            group.args.join(", ")
                        ),
                    ));
                }
                other => {
                    return Err(self.error_at(
                        token.line,
                        &format!("stray {} in group {}", other.describe(), group.kind),
                    ));
                }
            }
        }
    }
}

// LEXER

#[derive(Clone, Debug, PartialEq)]
enum TokenKind {
    Word(String),
    Str(String),
    Punct(u8),
    End,
}

impl TokenKind {
    fn describe(&self) -> String {
        match self {
            TokenKind::Word(text) => format!("'{text}'"),
            TokenKind::Str(text) => format!("string \"{text}\""),
            TokenKind::Punct(punct) => format!("'{}'", *punct as char),
            TokenKind::End => "end of file".to_string(),
        }
    }
}

struct Token {
    kind: TokenKind,
    line: usize,
}

struct Lexer<'a> {
    text: &'a [u8],
    source: &'a str,
    position: usize,
    line: usize,
}

fn is_punct(byte: u8) -> bool {
    matches!(byte, b'(' | b')' | b'{' | b'}' | b':' | b';' | b',' | b'"')
}

impl<'a> Lexer<'a> {
    fn new(text: &'a str, source: &'a str) -> Self {
        Lexer {
            text: text.as_bytes(),
            source,
            position: 0,
            line: 1,
        }
    }

    fn at(&self, offset: usize) -> Option<u8> {
        self.text.get(self.position + offset).copied()
    }

    fn error(&self, line: usize, message: &str) -> anyhow::Error {
        anyhow!("{}:{line}: {message}", self.source)
    }

    /// Length of a backslash line continuation at the cursor (backslash, blanks, newline), if any.
    fn continuation(&self) -> Option<usize> {
        if self.at(0) != Some(b'\\') {
            return None;
        }
        let mut offset = 1;
        while matches!(self.at(offset), Some(b' ' | b'\t' | b'\r')) {
            offset += 1;
        }
        (self.at(offset) == Some(b'\n')).then_some(offset + 1)
    }

    fn skip_blank(&mut self) -> Result<()> {
        loop {
            match self.at(0) {
                Some(b'\n') => {
                    self.line += 1;
                    self.position += 1;
                }
                Some(b' ' | b'\t' | b'\r' | b'\x0c') => self.position += 1,
                Some(b'\\') => match self.continuation() {
                    Some(length) => {
                        self.position += length;
                        self.line += 1;
                    }
                    None => return Err(self.error(self.line, "stray '\\'")),
                },
                Some(b'/') if self.at(1) == Some(b'*') => {
                    let start = self.line;
                    self.position += 2;
                    loop {
                        match self.at(0) {
                            None => return Err(self.error(start, "comment is not closed")),
                            Some(b'*') if self.at(1) == Some(b'/') => {
                                self.position += 2;
                                break;
                            }
                            Some(byte) => {
                                if byte == b'\n' {
                                    self.line += 1;
                                }
                                self.position += 1;
                            }
                        }
                    }
                }
                Some(b'/') if self.at(1) == Some(b'/') => {
                    while !matches!(self.at(0), None | Some(b'\n')) {
                        self.position += 1;
                    }
                }
                _ => return Ok(()),
            }
        }
    }

    fn token(&mut self) -> Result<Token> {
        self.skip_blank()?;
        let line = self.line;
        let Some(byte) = self.at(0) else {
            return Ok(Token {
                kind: TokenKind::End,
                line,
            });
        };

        if byte == b'"' {
            return self.string(line);
        }
        if is_punct(byte) {
            self.position += 1;
            return Ok(Token {
                kind: TokenKind::Punct(byte),
                line,
            });
        }

        let start = self.position;
        while let Some(byte) = self.at(0) {
            let comment = byte == b'/' && matches!(self.at(1), Some(b'*' | b'/'));
            if byte.is_ascii_whitespace() || is_punct(byte) || byte == b'\\' || comment {
                break;
            }
            self.position += 1;
        }
        let word = std::str::from_utf8(&self.text[start..self.position])
            .unwrap()
            .to_string();
        Ok(Token {
            kind: TokenKind::Word(word),
            line,
        })
    }

    // A backslash before a newline joins the lines and is dropped; any other escape is kept as written.
    fn string(&mut self, line: usize) -> Result<Token> {
        self.position += 1;
        let mut bytes = Vec::new();
        loop {
            match self.at(0) {
                None => return Err(self.error(line, "string is not closed")),
                Some(b'"') => {
                    self.position += 1;
                    break;
                }
                Some(b'\\') => {
                    if let Some(length) = self.continuation() {
                        self.position += length;
                        self.line += 1;
                    } else {
                        bytes.push(b'\\');
                        if let Some(escaped) = self.at(1) {
                            bytes.push(escaped);
                        }
                        self.position += 2;
                    }
                }
                Some(byte) => {
                    if byte == b'\n' {
                        self.line += 1;
                    }
                    bytes.push(byte);
                    self.position += 1;
                }
            }
        }
        let text = String::from_utf8(bytes).map_err(|_| self.error(line, "string is not UTF-8"))?;
        Ok(Token {
            kind: TokenKind::Str(text),
            line,
        })
    }
}
