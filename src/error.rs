// ---------------------------------------------------------------------------
// error.rs               One error type that names what failed
// ---------------------------------------------------------------------------

use std::fmt;

/// What kind of fault an error reports, for callers that handle one kind.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum ErrorKind {
    /// a library has no cell of the name asked for
    MissingCell,
    Other,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Error {
    pub kind: ErrorKind,
    pub message: String,
}

pub type Result<T> = std::result::Result<T, Error>;

impl Error {
    pub fn new(message: impl Into<String>) -> Error {
        Error::of_kind(ErrorKind::Other, message)
    }

    pub fn of_kind(kind: ErrorKind, message: impl Into<String>) -> Error {
        Error { kind, message: message.into() }
    }

    pub fn context(self, what: impl fmt::Display) -> Error {
        Error { kind: self.kind, message: format!("{what}: {}", self.message) }
    }
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(&self.message)
    }
}

impl std::error::Error for Error {}

impl From<std::io::Error> for Error {
    fn from(error: std::io::Error) -> Error {
        Error::new(error.to_string())
    }
}

/// Return early with an error built from a format string.
#[macro_export]
macro_rules! fail {
    ($($arg:tt)*) => { return Err($crate::error::Error::new(format!($($arg)*))) };
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn kind_survives_context() {
        assert_eq!(Error::new("a.lib: bad").kind, ErrorKind::Other);
        let missing = Error::of_kind(ErrorKind::MissingCell, "a.spice: no cell x").context("cell x");
        assert_eq!((missing.kind, missing.message.as_str()), (ErrorKind::MissingCell, "cell x: a.spice: no cell x"));
        let from_io: Error = std::io::Error::new(std::io::ErrorKind::NotFound, "a.lib: absent").into();
        assert_eq!(from_io.kind, ErrorKind::Other);
    }
}
