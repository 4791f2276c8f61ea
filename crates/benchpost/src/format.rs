//! Number formats for figure lines and tables.

/// One figure line, "name = 2.356177e+00", as C prints with %.6e.
pub fn figure(name: &str, value: f64) -> String {
    format!("{name} = {}\n", exponent(&format!("{value:.6e}")))
}

/// `value` with `digits` significant digits, as C prints with %.{digits}g.
pub fn significant(value: f64, digits: usize) -> String {
    if value == 0.0 {
        return "0".into();
    }
    let digits = digits.max(1);
    let scientific = format!("{:.*e}", digits - 1, value);
    let (mantissa, power) = scientific.split_once('e').unwrap();
    let power: i32 = power.parse().unwrap();
    if power < -4 || power >= digits as i32 {
        exponent(&format!("{}e{power}", trim_zeros(mantissa)))
    } else {
        let decimals = (digits as i32 - 1 - power) as usize;
        trim_zeros(&format!("{value:.decimals$}"))
    }
}

// Rust writes 1.5e-3 where C writes 1.5e-03.
fn exponent(text: &str) -> String {
    let (mantissa, power) = text.split_once('e').unwrap();
    let power: i32 = power.parse().unwrap();
    let sign = if power < 0 { '-' } else { '+' };
    format!("{mantissa}e{sign}{:02}", power.abs())
}

fn trim_zeros(text: &str) -> String {
    if !text.contains('.') {
        return text.to_string();
    }
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn figures_print_like_c() {
        assert_eq!(figure("x", 2.3561774), "x = 2.356177e+00\n");
        assert_eq!(figure("x", -0.00125), "x = -1.250000e-03\n");
        assert_eq!(figure("x", 1.0e123), "x = 1.000000e+123\n");
        assert_eq!(figure("x", 9.9999999), "x = 1.000000e+01\n");
        assert_eq!(figure("x", 0.0), "x = 0.000000e+00\n");
    }

    #[test]
    fn significant_digits_print_like_c() {
        let cases = [
            (0.0, "0"),
            (-0.0, "0"),
            (1.2, "1.2"),
            (0.01, "0.01"),
            (1.23456, "1.235"),
            (-0.0019, "-0.0019"),
            (0.0001234, "0.0001234"),
            (0.00001234, "1.234e-05"),
            (1234.4, "1234"),
            (12346.0, "1.235e+04"),
            (99999.0, "1e+05"),
            (9.99996, "10"),
            (100.0, "100"),
        ];
        for (value, text) in cases {
            assert_eq!(significant(value, 4), text, "{value}");
        }
    }
}
